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
* extracted leaves' own on their ports (signoff run signoff/ip.toml --only pex at d9b8bc0 and
* signoff/core.toml's leaf netlists, scripts/wire_loads.py).
* The divider's Cb counts 5 fF of tap wiring, and the reference filter was matched with ref as
* heavy as the tap.
xwtap tap vss cparasitic c=10.6f
xwref ref vss cparasitic c=8.9f
xwvref vref vss cparasitic c=22.9f
xwvbp vbp vdd cparasitic c=41.4f
xwvbn vbn vss cparasitic c=51.5f
xwdecision decision vss cparasitic c=12.0f
xwhyst hyst vss cparasitic c=7.2f
xwhystb hystb vss cparasitic c=6.3f
xwreset reset vss cparasitic c=16.4f
xwfast fast vss cparasitic c=1.6f
xwiref iref vss cparasitic c=31.9f
xwwatch_ok watch_ok vss cparasitic c=15.2f
.ends polder_watch
