* Ideal comparator for bench tests
.subckt comparator vdd vss vbp vbn inp inn out
bdecision decision vss v = v(vdd) * (0.5 + 0.5 * tanh(1e3 * (v(inp) - v(inn))))
rout decision out 1
.ends comparator
