* polder_watch: brown-out detector, whole circuit

.include core.spice

.subckt polder_watch vdd vss rail vref iref fast reset
xdivider rail tap hyst hystb vref ref vss divider
xbias vdd vss iref fast vbp vbn bias
xwatch vdd vss iref vref watch_ok watch
xcore vdd vss vbp vbn ref tap watch_ok decision core
xdriver vdd vss decision reset hyst hystb output_driver

* WIRE LOADS
* Wiring between the blocks in the drawn top cell: its extracted capacitance on each net less the
* extracted leaves' own on their ports (signoff run signoff/ip.toml --only pex at ca9d513 and
* signoff/core.toml's leaf netlists at 0e87e74, scripts/wire_loads.py).
* The divider's Cb counts 5 fF of tap wiring, and the reference filter was matched with ref as
* heavy as the tap.
xwtap tap vss cparasitic c=10.8f
xwref ref vss cparasitic c=9.0f
xwvref vref vss cparasitic c=22.9f
xwvbp vbp vdd cparasitic c=40.5f
xwvbn vbn vss cparasitic c=52.1f
xwdecision decision vss cparasitic c=13.7f
xwhyst hyst vss cparasitic c=7.3f
xwhystb hystb vss cparasitic c=6.4f
xwreset reset vss cparasitic c=16.4f
xwfast fast vss cparasitic c=1.6f
xwiref iref vss cparasitic c=31.4f
xwwatch_ok watch_ok vss cparasitic c=9.6f
.ends polder_watch
