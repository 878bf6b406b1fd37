* a top cell of two leaves joined by net a, with 7 fF of wiring on it
.subckt top a b vss
C1 a vss 4f
C2 a b 3e-15
C3 b vss 1.5f
.ends
