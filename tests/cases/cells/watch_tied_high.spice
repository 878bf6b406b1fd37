* Reference watch for bench tests whose permit never falls
.subckt watch vdd vss iref vref watch_ok
bok watch_ok vss v = v(vdd)
.ends watch
