* Deliberate test bug: an ideal comparator that ignores watch_ok while vbn is above vdd/2
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
bdecision decision vss v = v(vdd) * max(0.5 + 0.5 * tanh(1e3 * (v(inp) - v(inn))), (0.5 + 0.5 * tanh(1e3 * (0.5 * v(vdd) - v(watch_ok)))) * (0.5 - 0.5 * tanh(1e3 * (v(vbn) - 0.5 * v(vdd)))))
rout decision out 1
.ends comparator
