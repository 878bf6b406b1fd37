* transfer: reset against rail from falling and rising DC sweeps in each mode, written for the datasheet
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
set wr_singlescale
set wr_vecnames

* FAST MODE
* Each sweep starts where only one state exists, as in the threshold benches.
dc vrail 1.13 1.05 -0.2m
wrdata transfer_fast_falling.txt v(rail) v(reset)
let half = v(vdd)[0] / 2
set half = $&half
meas dc fast_falling_v find v(rail) when v(reset)=$half rise=1

dc vrail 1.05 1.13 0.2m
wrdata transfer_fast_rising.txt v(rail) v(reset)
meas dc fast_rising_v find v(rail) when v(reset)=$half fall=1

* MICROPOWER MODE
alter vfast dc = 0
dc vrail 1.13 1.05 -0.2m
wrdata transfer_micro_falling.txt v(rail) v(reset)
meas dc micro_falling_v find v(rail) when v(reset)=$half rise=1

dc vrail 1.05 1.13 0.2m
wrdata transfer_micro_rising.txt v(rail) v(reset)
meas dc micro_rising_v find v(rail) when v(reset)=$half fall=1

let fast_hysteresis_mv = (dc2.fast_rising_v - dc1.fast_falling_v) * 1000
let micro_hysteresis_mv = (micro_rising_v - dc3.micro_falling_v) * 1000
echo "fast_hysteresis_mv = $&fast_hysteresis_mv"
echo "micro_hysteresis_mv = $&micro_hysteresis_mv"
.endc
.end
