* Deliberate test bug: an output driver netlist cut off in the middle of a line
.subckt output_driver vdd vss in reset hyst hystb
breset reset vss v = v(vdd) * (0.5 + 0.5 * tanh(100 * (v(in)
.ends output_driver
