#!/usr/bin/env bash
# Run one block bench at one corner: scripts/blockbench.sh DECK [CORNER]
# The deck includes header.inc (models, temperature, vdd) and netlist/CELL.spice.
set -euo pipefail
deck=$(realpath "$1")
corner=${2:-typical}
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# CORNERS
case $corner in
  typical)   process=tt; vdd=3.3; temp=27;  passive=typ ;;
  slow_cold) process=ss; vdd=3.0; temp=-40; passive=wcs ;;
  slow_hot)  process=ss; vdd=3.0; temp=105; passive=wcs ;;
  fast_hot)  process=ff; vdd=3.6; temp=105; passive=bcs ;;
  # crossings of the ranges
  slow_cold_high) process=ss; vdd=3.6; temp=-40; passive=wcs ;;
  fast_hot_low)   process=ff; vdd=3.0; temp=105; passive=bcs ;;
  fast_cold_high) process=ff; vdd=3.6; temp=-40; passive=bcs ;;
  sf_typical)     process=sf; vdd=3.3; temp=27;  passive=typ ;;
  fs_typical)     process=fs; vdd=3.3; temp=27;  passive=typ ;;
  slow_bcs)       process=ss; vdd=3.0; temp=105; passive=bcs ;;
  fast_wcs)       process=ff; vdd=3.6; temp=105; passive=wcs ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

run=$root/build/blocks/$(basename "$deck" .sp)/$corner
mkdir -p "$run"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for lib in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $lib"; done
} > "$run/.spiceinit"
{
  echo ".lib $models/cornerMOShv.lib mos_$process"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerRES.lib res_$passive"
  echo ".lib $models/cornerCAP.lib cap_$passive"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
} > "$run/header.inc"
ln -sfn "$root/build/netlist" "$run/netlist"
ln -sfn "$root/spice" "$run/spice"
cp "$deck" "$run/deck.sp"
cd "$run"
export SPICE_USERINIT_DIR=$run
ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then
  grep -E '^(Error|ERROR)|Timestep too small|aborted' run.log >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ *= ' run.log
