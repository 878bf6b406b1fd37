* Divider of exactly 60/81 for bench tests, with a top capacitor too large for the loaded tap
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rtop rail tap 2.1meg
rbottom tap vss 6meg
ctop rail tap 4.2p
cbottom tap vss 0.78p
.ends divider
