* ref_watch_level: reference level at which the watch asserts reset, from a slow falling ramp of the reference source, fast mode
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 pwl(0 0.75 1m 0.75 261m 0.49)
rvref vref_source vref 1k
iiref 0 iref 1u
rfast vdd fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(vdd) v(vref_source) v(reset)

* The reference falls at 1 V/s in steps of 2 ms, each a DC point 2 mV below the last. Where
* Newton's method fails at the trip, a DC sweep falls back on source stepping, which leaves 100 GOhm
* on every node for the rest of the sweep and reads the level up to 17 mV low, while a transient
* retries the point with a shorter step (design failure notes, watch-level-sweep). Finer steps land
* more often part way through a flip of the watch or the comparator, where a step can end in a NaN
* that ngspice never clears. The points fall on the even millivolts of the former 1 mV sweep, and
* the two mostly read levels 0.5 mV apart. The ramp ends at 0.49 V, so a level outside 0.49 to
* 0.75 V finds no crossing and prints nothing.
tran 2m 261m 0 2m
let half = v(vdd)[0] / 2
set half = $&half

* LEVEL
let level_fast = -1
meas tran level_fast find v(vref_source) when v(reset)=$half rise=1
if level_fast gt 0
  let level_fast_v = level_fast
  echo "level_fast_v = $&level_fast_v"
end
.endc
.end
