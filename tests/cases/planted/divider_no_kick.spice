* Deliberate test bug: Ideal divider without the release kick: h recovers only with the string time constant
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rtop rail tap 2.1meg
rbottom tap h 5.6meg
rhyst h vss 400k
ctop rail tap 1.8p
cbottom tap h 0.675p
chyst h vss 9.45p
sswitch h vss hyst vss switch
.model switch sw vt=1.5 vh=0.1 ron=1 roff=1e12
.ends divider
