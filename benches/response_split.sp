* response_split: where the fast response goes, block by block
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.15 50n 1.15 51n 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) v(xdut.tap) v(xdut.ref) v(xdut.decision)
+ v(xdut.xcore.xpreamp.stage1p) v(xdut.xcore.xpreamp.stage1n) v(xdut.xcore.xpreamp.stage2p) v(xdut.xcore.xpreamp.stage2n)
+ v(xdut.xcore.xpreamp.stage3p) v(xdut.xcore.xpreamp.stage3n) v(xdut.xcore.prep) v(xdut.xcore.pren)
tran 10p 100n 0 20p
let half = v(vdd)[0] / 2
set half = $&half

* CROSSINGS
* Each differential signal is timed where it crosses zero, the decision and reset at vdd/2.
let tap_diff = v(xdut.ref) - v(xdut.tap)
let stage1_diff = v(xdut.xcore.xpreamp.stage1p) - v(xdut.xcore.xpreamp.stage1n)
let stage2_diff = v(xdut.xcore.xpreamp.stage2p) - v(xdut.xcore.xpreamp.stage2n)
let stage3_diff = v(xdut.xcore.xpreamp.stage3p) - v(xdut.xcore.xpreamp.stage3n)
let stage4_diff = v(xdut.xcore.prep) - v(xdut.xcore.pren)
meas tran rail_at when v(rail)=1.08 fall=1
meas tran tap_at when tap_diff=0 rise=1
meas tran stage1_at when stage1_diff=0 rise=1
meas tran stage2_at when stage2_diff=0 rise=1
meas tran stage3_at when stage3_diff=0 rise=1
meas tran stage4_at when stage4_diff=0 rise=1
meas tran decision_at when v(xdut.decision)=$half rise=1
meas tran reset_at when v(reset)=$half rise=1

let divider_ns = (tap_at - rail_at) * 1e9
let stage1_ns = (stage1_at - tap_at) * 1e9
let stage2_ns = (stage2_at - stage1_at) * 1e9
let stage3_ns = (stage3_at - stage2_at) * 1e9
let stage4_ns = (stage4_at - stage3_at) * 1e9
let comparator_ns = (decision_at - stage4_at) * 1e9
let driver_ns = (reset_at - decision_at) * 1e9
let total_ns = (reset_at - rail_at) * 1e9
echo "divider_ns = $&divider_ns"
echo "stage1_ns = $&stage1_ns"
echo "stage2_ns = $&stage2_ns"
echo "stage3_ns = $&stage3_ns"
echo "stage4_ns = $&stage4_ns"
echo "comparator_ns = $&comparator_ns"
echo "driver_ns = $&driver_ns"
echo "total_ns = $&total_ns"
.endc
.end
