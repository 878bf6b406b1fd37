* Deliberate test bug: Output driver that lets supply ripple through to reset: 0.5 V for 50 mV of supply deviation
.subckt output_driver vdd vss in reset hyst hystb
tdelay in vss delayed vss z0=1k td=5n
rterminate delayed vss 1k
bfirst first vss v = v(vdd) - v(delayed)
breset reset vss v = v(delayed) + 10 * abs(v(vdd) - 3.3)
bhyst hyst vss v = v(delayed)
bhystb hystb vss v = v(vdd) - v(delayed)
.ends output_driver
