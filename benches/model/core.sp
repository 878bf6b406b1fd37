* model core: trip point, stage swings, small-signal chain, input noise and step response in one mode
.include ../../spice/core.spice

* MODE
* The model bench sets fast_pin to 1 for fast mode and to 0 for micropower mode, and settle to
* the time allowed before the step.
.param fast_pin = 1
.param settle = 50n

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
iiref 0 iref 1u
vfast fast 0 {fast_pin * vdd}
xbias vdd 0 iref fast vbp vbn bias
xwvbp vbp vdd cparasitic c=20f
xwvbn vbn 0 cparasitic c=10f

* INPUTS
* ref is held at 0.80 V and the tap input is swept. The ac and noise source is the tap. vstep is
* zero until the transient, where it takes the tap from its level at a 1.15 V rail to its level
* at 1.03 V with a 1 ns edge. The step runs on this same instance so that, under mismatch, it
* sees the trip level found here.
vref ref 0 0.8
vtap tap_level 0 dc 0.8 ac 1
vstep tap_step tap_level pwl(0 0 {settle} 0 {settle + 1n} -0.089)
rtap tap_step tap 100

* CORE AND DRIVER
xcore vdd 0 vbp vbn ref tap vdd out core
xdriver vdd 0 out reset hyst hystb output_driver
creset reset 0 50f

.control
set wr_singlescale
set wr_vecnames

* SWINGS AND COARSE TRIP
dc vtap 0.74 0.86 1m
wrdata core_dc.txt v(xcore.xpreamp.stage1p)-v(xcore.xpreamp.stage1n) v(xcore.xpreamp.stage2p)-v(xcore.xpreamp.stage2n) v(xcore.xpreamp.stage3p)-v(xcore.xpreamp.stage3n) v(xcore.prep)-v(xcore.pren) v(xcore.xcomparator.load_inp)-v(xcore.xcomparator.load_inn) v(xcore.xcomparator.decision)
let half = v(vdd)[0] / 2
set half = $&half
meas dc coarse find v-sweep when v(reset)=$half cross=1
let low = coarse - 1m
let high = coarse + 1m

* FINE TRIP
dc vtap $&low $&high 10u
meas dc trip find v-sweep when v(reset)=$half cross=1
meas dc decision find v(xcore.xcomparator.decision) when v(reset)=$half cross=1
echo "trip_v = $&trip"
echo "decision_v = $&decision"
set trip = $&trip

* SMALL SIGNAL AT THE TRIP
alter vtap dc = $trip
op
let decision_op = v(xcore.xcomparator.decision)
echo "decision_op_v = $&decision_op"
ac dec 10 1k 20g
wrdata core_ac.txt v(xcore.xpreamp.stage1p)-v(xcore.xpreamp.stage1n) v(xcore.xpreamp.stage2p)-v(xcore.xpreamp.stage2n) v(xcore.xpreamp.stage3p)-v(xcore.xpreamp.stage3n) v(xcore.prep)-v(xcore.pren) v(xcore.xcomparator.load_inp)-v(xcore.xcomparator.load_inn) v(xcore.xcomparator.decision)

* INPUT NOISE
noise v(xcore.prep, xcore.pren) vtap dec 10 10 10g
setplot previous
wrdata core_noise.txt inoise_spectrum

* STEP
alter vtap dc = 0.852
save v(fast) v(vdd) v(reset) v(xcore.xcomparator.decision)
if v(fast) > v(vdd) / 2
  tran 20p 80n 0 20p
else
  tran 1n 1.6u 0 1n
end
let slope = deriv(v(xcore.xcomparator.decision))
meas tran decision_slew min slope
let decision_slew_v_per_ns = -decision_slew * 1e-9
echo "decision_slew_v_per_ns = $&decision_slew_v_per_ns"
wrdata step.txt v(xcore.xcomparator.decision) v(reset)
.endc
.end
