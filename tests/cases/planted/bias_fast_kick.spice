* Deliberate test bug: an ideal bias whose vbp line is kicked down by every edge of the fast pin
.subckt bias vdd vss iref fast vbp vbn
rreference iref vss 800k
bsupply vdd vss i = v(fast) > 0.5 * v(vdd) ? 100u : 2u
ckick fast kick 1p
rkick kick vss 20k
bvbp vbp vss v = v(vdd) - abs(v(kick))
rbn vbn vss 1meg
bfastb fastb vss v = v(vdd) - v(fast)
.ends bias
