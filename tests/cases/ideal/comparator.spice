* Ideal comparator for bench tests, held high while watch_ok is below vdd/2
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
* The hold is a second tanh under max() rather than a conditional, because a conditional here
* lets the output driver's line undershoot by 45 mV and shifts the largest gate voltage.
bdecision decision vss v = v(vdd) * max(0.5 + 0.5 * tanh(1e3 * (v(inp) - v(inn))), 0.5 + 0.5 * tanh(1e3 * (0.5 * v(vdd) - v(watch_ok))))
rout decision out 1
.ends comparator
