* Deliberate test bug: an ideal comparator that holds its output low until vdd reaches 2.0 V
.subckt comparator vdd vss vbp vbn inp inn out
bdecision decision vss v = v(vdd) > 2.0 ? v(vdd) * (0.5 + 0.5 * tanh(1e3 * (v(inp) - v(inn)))) : 0
rout decision out 1
.ends comparator
