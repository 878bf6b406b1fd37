* core: the drawn part, preamplifier and comparator

.include preamp.spice

.subckt core vdd vss vbp vbn inp inn watch_ok out
xpreamp vdd vss vbp vbn inp inn prep pren preamp
xcomparator vdd vss vbp vbn prep pren watch_ok out comparator

* WIRE LOADS
* Wiring between the blocks in the drawn top cell: its extracted capacitance on each net less the
* extracted leaves' own on their ports (signoff run signoff/ip.toml --only pex at ca9d513 and
* signoff/core.toml's leaf netlists at 0e87e74, scripts/wire_loads.py).
xwp prep vss cparasitic c=5.7f
xwn pren vss cparasitic c=3.1f
.ends core
