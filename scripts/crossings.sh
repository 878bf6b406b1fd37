#!/usr/bin/env bash
# Run every block testbench at the crossings of the specification's ranges: scripts/crossings.sh [JOBS]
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

cat "$out/summary.txt"
failures=$(grep -c '^FAIL' "$out/summary.txt")
echo "crossings: $failures failed"
exit "$failures"
