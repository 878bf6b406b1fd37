* Deliberate test bug: an ideal watch whose level is 0.25 vdd, 0.825 V at 3.3 V, above the 0.80 V reference
.subckt watch vdd vss iref vref watch_ok
blevel level vss v = 0.25 * v(vdd)
rslow vref slow 8meg
cslow slow vss 2.1p
sclear slow vss level vref clear
bok watch_ok vss v = v(vdd) * (0.5 + 0.5 * tanh(1e4 * (v(vref) - v(level)))) * (0.5 + 0.5 * tanh(1e4 * (v(slow) - v(level))))
.model clear sw vt=0 vh=0.5m ron=1 roff=1e12
.ends watch
