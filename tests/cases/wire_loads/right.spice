.subckt right in vss
C1 in vss 0.5f
C2 in inner 0.5f
.ends
