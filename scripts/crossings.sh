#!/usr/bin/env bash
# Run every block testbench, and the whole-detector integration decks, at the crossings of the specification's ranges: scripts/crossings.sh [JOBS]
# A failing run is recorded and the rest go on; the exit status counts the failures.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${1:-2}
corners="slow_cold slow_cold_high fast_hot_low fast_cold_high sf_typical fs_typical slow_bcs fast_wcs"
out=$root/build/crossings
mkdir -p "$out"

# RUNS
for deck in "$root"/benches/blocks/*.sp; do
  for corner in $corners; do
    echo "$deck $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  name=$(basename "$0" .sp)
  if "'"$root"'/scripts/blockbench.sh" "$0" "$1" > "'"$out"'/$name.$1.log" 2>&1; then echo "pass $name $1"; else echo "FAIL $name $1"; fi
' | sort > "$out/summary.txt"

# INTEGRATION DECKS
# The whole-detector decks with the sign-off solver options, through signoff sim. A run counts as
# failed when ngspice could not solve its operating point and fell back to a transient start.
integration="power_up power_up_healthy rail_collapse iref_open ref_lost fast_setup mode_toggle"
(cd "$root" && signoff sim scripts/crossings.toml $integration --corner "${corners// /,}" --samples 0 \
  -j "$jobs" --out build/crossings/integration > "$out/integration.log" 2>&1)
for bench in $integration; do
  for corner in $corners; do
    log=$out/integration/spec/$bench/$corner/run.log
    if [ ! -s "$log" ]; then
      echo "FAIL $bench $corner (no run)"
    elif grep -q 'Transient op started' "$log"; then
      echo "FAIL $bench $corner (transient fallback)"
    elif ! grep -q 'No. of Data Rows' "$log"; then
      echo "FAIL $bench $corner (no analysis)"
    else
      echo "pass $bench $corner"
    fi
  done
done | sort >> "$out/summary.txt"

cat "$out/summary.txt"
failures=$(grep -c '^FAIL' "$out/summary.txt")
echo "crossings: $failures failed"
exit "$failures"
