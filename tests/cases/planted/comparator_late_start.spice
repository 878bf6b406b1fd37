* Deliberate test bug: an ideal comparator that ignores watch_ok and holds its output low until vdd reaches 2.0 V
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
bdecision decision vss v = v(vdd) > 2.0 ? v(vdd) * (0.5 + 0.5 * tanh(1e3 * (v(inp) - v(inn)))) : 0
rout decision out 1
.ends comparator
