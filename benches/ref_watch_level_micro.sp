* ref_watch_level_micro: reference level at which the watch asserts reset, from a slow fall of the reference source, micropower mode
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 pwl(0 0.75 20u 0.75 2.62m 0.49)
rvref vref_source vref 1k
* The reference's decoupling at the pin. Fed through 1 kOhm alone, the pin node stopped one
* micropower run (fast_hot, sample 7) at the trip with a timestep too small. 10 ns of filter is
* nothing against the ramp.
cvref vref 0 10p
iiref 0 iref 1u
rfast 0 fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(vdd) v(vref_source) v(reset)

* The reference starts healthy with reset released and falls at 0.1 mV/us to just below the row's
* lower bound, so a level outside 0.49 to 0.75 V finds no crossing and prints nothing. A DC sweep
* lost Newton convergence where the pin sense trips and took ngspice's transient fallback. The
* ramp reads the level low by the slope times the watch's response, 3.8 mV at slow_cold in this
* deck against a converged DC sweep of the micropower deck.
tran 1u 2.62m 0 5u
let half = v(vdd)[0] / 2
set half = $&half

* LEVEL
let level_micro = -1
meas tran level_micro find v(vref_source) when v(reset)=$half rise=1
if level_micro gt 0
  let level_micro_v = level_micro
  echo "level_micro_v = $&level_micro_v"
end
.endc
.end
