* model step: decision slew and output delay of the core on a tap step, one mode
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
* The tap steps from its level at a 1.15 V rail to its level at 1.03 V, with a 1 ns edge.
vref ref_source 0 0.8
rref ref_source ref 1k
vtap tap_source 0 pwl(0 0.852 {settle} 0.852 {settle + 1n} 0.763)
rtap tap_source tap 100

* CORE AND DRIVER
xcore vdd 0 vbp vbn ref tap out core
xdriver vdd 0 out reset hyst hystb output_driver
creset reset 0 50f
xwhyst hyst 0 cparasitic c=8f
xwhystb hystb 0 cparasitic c=8f

.control
save v(fast) v(vdd) v(reset) v(xcore.xcomparator.decision)
op
if v(fast) > v(vdd) / 2
  tran 20p 80n 0 20p
else
  tran 1n 1.6u 0 1n
end
let half = v(vdd)[0] / 2
set half = $&half

* DECISION SLEW
let slope = deriv(v(xcore.xcomparator.decision))
meas tran decision_slew min slope
let decision_slew_v_per_ns = -decision_slew * 1e-9
echo "decision_slew_v_per_ns = $&decision_slew_v_per_ns"

* OUTPUT EDGE
* The model bench times the output inverter and driver from the decision node's DC trip level.
set wr_singlescale
set wr_vecnames
wrdata step.txt v(xcore.xcomparator.decision) v(reset)
.endc
.end
