.subckt left out vss
C1 out vss 1f
.ends
