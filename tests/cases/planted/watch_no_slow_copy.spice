* Deliberate test bug: an ideal watch without its slow copy, so watch_ok follows the vref pin at once
.subckt watch vdd vss iref vref watch_ok
blevel level vss v = 0.19 * v(vdd)
bok watch_ok vss v = v(vdd) * (0.5 + 0.5 * tanh(1e4 * (v(vref) - v(level))))
.ends watch
