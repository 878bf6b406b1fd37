# Watch level pushed up by unequal replica lengths

One cut of the watch made the replica diode longer than the pin sense (w=1u l=8u against w=6u l=4u) to reach the wanted current ratio in less gate area. Its watch level came out 20 mV above the level node at typical and at 0.699 V at fast_hot, 21 mV from the 0.72 V limit before any mismatch.

## Cause

The ratio of two devices of different length is not their W/L ratio. Threshold and drain-induced shifts differ between L = 8u and L = 4u, and the replica runs at a drain of one V_GS while the pin sense runs at up to 3.6 V.

## Fix

The replica and the pin sense now share L = 4u, and the ratio is set by width alone (w=1u against three fingers of 4u). The pin sense trips 3 to 10 mV below the level node, and the watch level lies within 8 mV of 0.19 vdd at every corner (0.565 to 0.676 V in the block testbench).
