# Comparator near latch at slow_cold

The first comparator had cross-coupled devices of w = 2.1 um against 3 um diodes, the planned ratio of 0.7 by area. In micropower mode at slow_cold the first stage showed a small hysteresis.

## Cause

The narrow-width threshold shift differs between a 2.1 um device and 1 um fingers, so the cross pair came out stronger than its area ratio against the diodes and the loop gain reached one.

## Fix

The cross pair is built from the same 1 um fingers as the diodes (2 of 3). The sweeps from either side now meet within the 0.05 mV step at every corner and mode, and the first-stage gain is 4.0 to 4.9.
