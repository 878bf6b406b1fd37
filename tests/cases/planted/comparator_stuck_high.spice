* Deliberate test bug: Comparator whose output never falls
.subckt comparator vdd vss vbp vbn inp inn out
bout out vss v = v(vdd)
rdecision decision out 1
.ends comparator
