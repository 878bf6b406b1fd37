* Deliberate test bug: a watch whose watch_ok is tied to vdd, so it never holds reset
.subckt watch vdd vss iref vref watch_ok
rok vdd watch_ok 1
.ends watch
