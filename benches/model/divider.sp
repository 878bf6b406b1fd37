* model divider: ratio in both switch states, tap response and noise with the core as its load
.include ../../spice/core.spice

* MODE
* The model bench sets fast_pin to 1 for fast mode and to 0 for micropower mode.
.param fast_pin = 1

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
iiref 0 iref 1u
vfast fast 0 {fast_pin * vdd}
xbias vdd 0 iref fast vbp vbn bias
xwvbp vbp vdd cparasitic c=20f
xwvbn vbn 0 cparasitic c=10f

* RAIL AND REFERENCE
vrail rail_source 0 dc 1.08 ac 1
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
vlow low 0 0
vhigh high 0 {vdd}

* SWITCH OPEN, LOADED BY THE CORE
xopen rail tap hyst_open hystb_open vref ref 0 divider
rhyst_open low hyst_open 300
rhystb_open high hystb_open 300
xwtap tap 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xcore vdd 0 vbp vbn ref tap vdd out core

* SWITCH CLOSED
xclosed rail tap_closed hyst_closed hystb_closed vref ref_closed 0 divider
rhyst_closed high hyst_closed 300
rhystb_closed low hystb_closed 300

.control
set wr_singlescale
set wr_vecnames

* RATIOS
dc vrail 1.08 1.10 0.02
let ratio_open = v(tap)[0] / v(rail)[0]
let ratio_closed = v(tap_closed)[1] / v(rail)[1]
let ref_v = v(ref)[0]
echo "ratio_open = $&ratio_open"
echo "ratio_closed = $&ratio_closed"
echo "ref_v = $&ref_v"

* TAP RESPONSE
ac dec 10 1 10g
wrdata divider_ac.txt v(tap)

* NOISE OF TAP AND REF
noise v(tap) vrail dec 10 10 10g
setplot noise1
wrdata divider_noise_tap.txt onoise_spectrum
alter vrail ac = 0
alter vvref ac = 1
noise v(ref) vvref dec 10 10 10g
setplot noise3
wrdata divider_noise_ref.txt onoise_spectrum
.endc
.end
