* Deliberate test bug: a comparator netlist cut off in the middle of a line
.subckt comparator vdd vss vbp vbn inp inn watch_ok out
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh(1e3 * (v(inp)
.ends comparator
