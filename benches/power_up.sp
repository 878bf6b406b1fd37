* power_up: vdd ramped up with the rail held just below threshold, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* One detector in each mode. The fast pin of the fast one follows vdd, as a CMOS driver on vdd would.
vvdd vdd 0 pwl(0 0 20u {vdd})
vrail rail_source 0 pwl(0 1.075 24u 1.075 24.001u 1.2)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref_fast vref_source vref_fast 1k
rvref_micro vref_source vref_micro 1k
iiref_fast 0 iref_fast 1u
iiref_micro 0 iref_micro 1u
rfast vdd fast 100
rmicro 0 micro 100
creset_fast reset_fast 0 50f
creset_micro reset_micro 0 50f
xfast vdd 0 rail vref_fast iref_fast fast reset_fast polder_watch
xmicro vdd 0 rail vref_micro iref_micro micro reset_micro polder_watch

.control
save v(vdd) v(rail) v(reset_fast) v(reset_micro)
tran 5n 32u 0 20n
let high = v(vdd)[length(v(vdd)) - 1] / 2
set high = $&high

* DEASSERTED TIME
* Reset must follow vdd from 1.8 V up while the rail is low, above the bias start-up at every corner.
* The time it spends below vdd/2 there is summed, and the highest vdd at which it was low is kept.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let ramp = time[1,points-1] lt 24u
let window = (v(vdd)[1,points-1] gt 1.8) * ramp
let low_fast = v(reset_fast)[1,points-1] lt (v(vdd)[1,points-1] / 2)
let low_micro = v(reset_micro)[1,points-1] lt (v(vdd)[1,points-1] / 2)
let valid_from_fast_v = vecmax(v(vdd)[1,points-1] * low_fast * ramp)
let valid_from_micro_v = vecmax(v(vdd)[1,points-1] * low_micro * ramp)
let deasserted_fast_ns = floor(mean(step * window * low_fast) * (points - 1) * 1e9 + 0.5)
let deasserted_micro_ns = floor(mean(step * window * low_micro) * (points - 1) * 1e9 + 0.5)

* RELEASE
* The rail then rises to 1.2 V. The figures are printed only once both detectors have released.
meas tran release_fast when v(reset_fast)=$high fall=1 from=24u
meas tran release_micro when v(reset_micro)=$high fall=1 from=24u
let release_fast_ns = (release_fast - 24u) * 1e9
let release_micro_ns = (release_micro - 24u) * 1e9
echo "release_fast_ns = $&release_fast_ns"
echo "release_micro_ns = $&release_micro_ns"
echo "deasserted_fast_ns = $&deasserted_fast_ns"
echo "deasserted_micro_ns = $&deasserted_micro_ns"
echo "valid_from_fast_v = $&valid_from_fast_v"
echo "valid_from_micro_v = $&valid_from_micro_v"
.endc
.end
