* Deliberate test bug: Ideal divider whose top capacitor is 0.4 pF too large, so the tap runs ahead of the string's ratio on a rising rail
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rtop rail tap 2.1meg
rbottom tap h 5.6meg
rhyst h vss 400k
ctop rail tap 2.2p
cbottom tap h 0.675p
chyst h vss 9.45p
ckick hystb h 0.166p
sswitch h vss hyst vss switch
.model switch sw vt=1.5 vh=0.1 ron=1 roff=1e12
.ends divider
