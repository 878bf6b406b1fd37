* Deliberate test bug: Output driver whose hyst peaks at 3.5 V and whose hystb dips to -0.3 V at a 3.3 V supply
.subckt output_driver vdd vss in reset hyst hystb
tdelay in vss delayed vss z0=1k td=5n
rterminate delayed vss 1k
bfirst first vss v = v(vdd) - v(delayed)
breset reset vss v = v(delayed)
bhyst hyst vss v = v(delayed) * 1.0606
bhystb hystb vss v = v(vdd) - v(delayed) * 1.0909
.ends output_driver
