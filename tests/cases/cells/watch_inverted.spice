* Reference watch for bench tests whose permit rises as vref passes below 0.19 vdd
.subckt watch vdd vss iref vref watch_ok
bok watch_ok vss v = v(vdd) * (0.5 - 0.5 * tanh(1e4 * (v(vref) - 0.19 * v(vdd))))
.ends watch
