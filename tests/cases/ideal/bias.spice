* Ideal bias for bench tests: 100 uA in fast mode and 2 uA in micropower mode, no outputs used
.subckt bias vdd vss iref fast vbp vbn
rreference iref vss 800k
bsupply vdd vss i = v(fast) > 0.5 * v(vdd) ? 100u : 2u
rbp vbp vdd 1meg
rbn vbn vss 1meg
bfastb fastb vss v = v(vdd) - v(fast)
.ends bias
