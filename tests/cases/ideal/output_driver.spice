* Ideal output driver for bench tests: exactly 5 ns of delay
.subckt output_driver vdd vss in reset hyst hystb
tdelay in vss delayed vss z0=1k td=5n
rterminate delayed vss 1k
breset reset vss v = v(delayed)
bhyst hyst vss v = v(delayed)
bfirst first vss v = v(vdd) - v(delayed)
bhystb hystb vss v = v(vdd) - v(delayed)
.ends output_driver
