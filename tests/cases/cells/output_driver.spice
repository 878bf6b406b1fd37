* Output driver for bench tests: reset rises 0.7 ns after its input passes vdd/2
.subckt output_driver vdd vss in reset hyst hystb
bcopy copy vss v = v(in)
tdelay copy vss delayed vss z0=1k td=0.7n
rterminate delayed vss 1k
breset reset vss v = v(vdd) * (0.5 + 0.5 * tanh(100 * (v(delayed) - 0.5 * v(vdd))))
bhyst hyst vss v = v(reset)
bhystb hystb vss v = v(vdd) - v(reset)
.ends output_driver
