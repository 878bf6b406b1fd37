* core: the drawn part, preamplifier and comparator

.include preamp.spice

.subckt core vdd vss vbp vbn inp inn watch_ok out
xpreamp vdd vss vbp vbn inp inn prep pren preamp
xcomparator vdd vss vbp vbn prep pren watch_ok out comparator

* WIRE LOADS
* Wiring between the blocks in the drawn top cell: its extracted capacitance on each net less the
* extracted leaves' own on their ports (signoff run signoff/ip.toml --only pex at d9b8bc0 and
* signoff/core.toml's leaf netlists, scripts/wire_loads.py).
xwp prep vss cparasitic c=9.4f
xwn pren vss cparasitic c=7.7f
.ends core
