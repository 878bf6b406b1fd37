# Fast leg node stopping the simulator on mode changes

With the rail at 1.12 V and the fast pin toggled at 5 MHz (1 ns edges through 100 ohm), ngspice stopped with "timestep too small" at the bias cell's fast leg node 2.4 us into the run, at slow_hot, fast_hot and ff at 3.0 V, 105 C, with a 5 ns largest step.

## Cause

The node was not floating. The fast leg was a mirror device whose drain reached vbp through a drain switch. With the switch off, the mirror pulled the node between them to vss, and with it on the node sat at vbp, so a node of a few femtofarads swung by 1.85 V within every 1 ns pin edge. A waveform of the node in the failing run showed exactly that swing on every edge before the one that stopped the simulator. The mirror also left saturation on every change to micropower mode.

## Fix

The fast leg is now switched at its gate. Its drain sits on vbp permanently, a switch joins its gate to iref in fast mode, and a second switch grounds the gate in micropower mode. The switched node is now the mirror gate, about 160 fF moving between vss and 0.8 V. The toggling case runs to the end at typical, slow_cold, slow_hot and fast_hot with the 5 ns step, and it is kept as the mode_toggle testbench with a row of our own. The change costs about 80 ns of settling on a change to fast mode (bias testbench, slow_hot, 1.01 us against 0.93 us).
