* polder_watch: brown-out detector, whole circuit

.include core.spice

.subckt polder_watch vdd vss rail vref iref fast reset
xdivider rail tap hyst hystb vref ref vss divider
xbias vdd vss iref fast vbp vbn bias
xwatch vdd vss iref vref watch_ok watch
xcore vdd vss vbp vbn ref tap watch_ok decision core
xdriver vdd vss decision reset hyst hystb output_driver

* WIRE LOADS
* The tap's wire is counted in the divider's Cb, and ref carries the same load as the tap.
xwtap tap vss cparasitic c=5f
xwref ref vss cparasitic c=5f
xwvref vref vss cparasitic c=10f
xwvbp vbp vdd cparasitic c=20f
xwvbn vbn vss cparasitic c=10f
xwdecision decision vss cparasitic c=3f
xwhyst hyst vss cparasitic c=8f
xwhystb hystb vss cparasitic c=8f
xwreset reset vss cparasitic c=10f
xwfast fast vss cparasitic c=10f
xwiref iref vss cparasitic c=10f
xwwatch_ok watch_ok vss cparasitic c=10f
.ends polder_watch
