* threshold_fast: falling and rising thresholds, fast mode, from two DC sweeps
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.13
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd)

* Each sweep starts where only one state exists, so the latched branch is followed to its fold.
* The sweeps stop short of 1.05 V and 1.13 V, where a threshold beyond them (falling below 1.06 V,
* or rising above 1.125 V, 30 mV of hysteresis) lies outside its row's limits and prints nothing.
* They keep the 0.2 mV grid of the full sweeps, so every threshold within them reads the same.
* Each sweep stops once reset has passed every half vdd, so the points beyond its threshold are not
* computed. The points up to the crossing are the same, so the thresholds read the same.
stop when v(reset) > 2.7
dc vrail 1.13 1.06 -0.2m
let half = v(vdd)[0] / 2
set half = $&half
meas dc falling_v find v(rail) when v(reset)=$half rise=1

delete all
stop when v(reset) < 0.3
dc vrail 1.06 1.125 0.2m
meas dc rising_v find v(rail) when v(reset)=$half fall=1

let hysteresis_mv = (rising_v - dc1.falling_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
