* Deliberate test bug: an ideal divider with neither its hysteresis switch nor its release kick fitted
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rtop rail tap 2.1meg
rbottom tap h 5.6meg
rhyst h vss 400k
ctop rail tap 1.8p
cbottom tap h 0.675p
chyst h vss 9.45p
.ends divider
