* Deliberate test bug: Comparator whose output never rises, as with iref missing
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
rout out vss 1k
rdecision decision out 1
.ends comparator
