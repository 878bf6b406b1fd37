* Divider for bench tests whose tap is held at 0.8 V whatever the rail does
.subckt divider rail tap hyst hystb vref ref vss
rreference vref ref 1
rstring rail vss 8.1meg
vtap tap vss 0.8
.ends divider
