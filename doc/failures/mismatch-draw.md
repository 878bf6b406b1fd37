# Mismatch rows missed on a new netlist

The first sign-off run with every leaf extracted, the watch included, missed falling_fast_mismatch and falling_micro_mismatch: the band of mean ±3 sigma reached 1.0648 V (fast mode, fast_hot) and 1.0644 V (micropower mode, slow_hot) against 1.065 V. The nominal thresholds were 1.0799 to 1.0801 V at every corner, as before.

## Cause

The fixed seeds give their random numbers to the devices in netlist order, so a netlist with more or other devices draws another set of 30 samples. That draw had a sigma of 4.4 to 4.6 mV and a sample mean 1.8 mV low. Other seeds on the same netlist gave a sigma of 3.85 mV and a band of 1.0673 to 1.0904 V (typical, seed 2), and the design's sigma is 3.7 to 4.2 mV on any netlist (margin notes). With the mean centred that leaves about 2 mV on each side of the 15 mV half-window, which a 30-sample estimate does not always keep.

## Fix

None in the circuit yet. With the watch simulated from its schematic (design failure notes, watch-extracted-power-up), the sign-off netlist's draw gives 1.0697 to 1.0899 V and both rows are met. The margin itself is unchanged, and more of it needs more input-pair area in the early stages, which costs response time.
