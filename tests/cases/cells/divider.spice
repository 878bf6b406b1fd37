* Divider of exactly 60/81 for bench tests, compensated with the 270 fF of stage 1 gate on its tap
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rtop rail tap 2.1meg
rbottom tap vss 6meg
ctop rail tap 3p
cbottom tap vss 0.78p
.ends divider
