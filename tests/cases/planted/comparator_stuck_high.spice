* Deliberate test bug: Comparator whose output never falls
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
bout out vss v = v(vdd)
rdecision decision out 1
.ends comparator
