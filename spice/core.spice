* core: the drawn part, preamplifier and comparator

.include preamp.spice

.subckt core vdd vss vbp vbn inp inn watch_ok out
xpreamp vdd vss vbp vbn inp inn prep pren preamp
xcomparator vdd vss vbp vbn prep pren watch_ok out comparator

* WIRE LOADS
xwp prep vss cparasitic c=4f
xwn pren vss cparasitic c=4f
.ends core
