* Ideal reference watch for bench tests: the permit needs vref and its slow copy above 0.19 vdd
.subckt watch vdd vss iref vref watch_ok
blevel level vss v = 0.19 * v(vdd)
rslow vref slow 8meg
cslow slow vss 2.1p
sclear slow vss level vref clear
* Each condition is a tanh 0.1 mV wide rather than a comparison, which stalls the timestep when
* vref falls through the level.
bok watch_ok vss v = v(vdd) * (0.5 + 0.5 * tanh(1e4 * (v(vref) - v(level)))) * (0.5 + 0.5 * tanh(1e4 * (v(slow) - v(level))))
.model clear sw vt=0 vh=0.5m ron=1 roff=1e12
.ends watch
