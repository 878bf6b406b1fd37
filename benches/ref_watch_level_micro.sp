* ref_watch_level_micro: reference level at which the watch asserts reset, from a slow falling ramp of the reference source, micropower mode
.include ../spice/polder_watch.spice

* FIXTURE
* The reference source holds 0.75 V for 1 ms, falls to knee and then ramps to finish at rate (V/s).
.param knee=0.75 finish=0.49 rate=1
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 pwl(0 0.75 1m {knee} {1m + (knee - finish) / rate} {finish})
rvref vref_source vref 1k
iiref 0 iref 1u
rfast 0 fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(vdd) v(vref_source) v(reset)

* A DC sweep of the reference loses Newton convergence in a few samples while the pin sense is half
* way through its trip, and the source stepping that ngspice then falls back on leaves 100 GOhm on
* every node for the rest of the sweep, which reads the level up to 17 mV low (design failure notes,
* watch-level-sweep). A transient retries such a point with a shorter step instead, where the node
* capacitances steady the matrix, and leaves nothing behind. With 2 ms steps each ramp is a sweep
* in steps of 2 mV and then 0.1 mV, slow enough that the watch lags by less than 10 uV. Steps
* short enough to follow the comparator through its flip stopped 4 of 248 runs with a timestep
* too small.

* COARSE RAMP
* From 0.75 V to 0.49 V at 1 V/s, so a level outside that range finds no crossing and prints nothing.
tran 2m 261m 0 2m
let half = v(vdd)[0] / 2
set half = $&half
let coarse_micro = -1
meas tran coarse_micro find v(vref_source) when v(reset)=$half rise=1

* FINE RAMP
* 4 mV either side of the coarse crossing at 50 mV/s, stopped once reset has risen
let level_micro = -1
if coarse_micro gt 0
  let knee = coarse_micro + 4m
  let finish = coarse_micro - 4m
  alterparam knee = $&knee
  alterparam finish = $&finish
  alterparam rate = 0.05
  reset
  stop when v(reset) > $half
  tran 2m 161m 0 2m
  let level_micro = -1
  meas tran level_micro find v(vref_source) when v(reset)=$half rise=1 from=1m
end

* LEVEL
* A trip before the knee at 1 ms lies outside the window and prints nothing.
if level_micro gt 0
  let level_micro_v = level_micro
  echo "level_micro_v = $&level_micro_v"
end
.endc
.end
