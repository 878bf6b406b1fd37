* Deliberate test bug: a watch netlist cut off in the middle of a line
.subckt watch vdd vss iref vref watch_ok
bok watch_ok vss v = v(vdd) * (0.5 + 0.5 * tanh(1e4 * (v(vref)
.ends watch
