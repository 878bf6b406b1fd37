* Deliberate test bug: an ideal bias whose vbn line follows the fast pin, at vdd in fast mode
.subckt bias vdd vss iref fast vbp vbn
rreference iref vss 800k
bsupply vdd vss i = v(fast) > 0.5 * v(vdd) ? 100u : 2u
rbp vbp vdd 1meg
bvbn vbn vss v = v(fast)
bfastb fastb vss v = v(vdd) - v(fast)
.ends bias
