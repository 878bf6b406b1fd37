# Tap kicked by stage 1 on a mode change and at power-up

With the reference fed straight to stage 1, the function run at typical missed four checkpoints. A dip to 1.075 V did not trip reset, because the tap still sat 10 mV high from a power-up 5 us earlier. Raising the fast pin lifted the tap by 10.5 mV, and powering up vdd lifted it by 70 mV.

## Cause

When the tails change, the first pair's common source moves and couples into both gates through the gate capacitance. The reference side recovers through 1 kOhm within a nanosecond. The tap is driven by the 1.6 MOhm string and recovers with its 3.8 us time constant, so the disturbance appears as a threshold error that lasts for microseconds.

## Fix

The reference now reaches stage 1 through 16 rhigh units and about 2.1 pF of cap_cmim inside the divider cell, which give it the tap's source impedance. A kick now moves both inputs alike. The divider testbench puts equal charge into tap and ref and finds them within 0.3 mV of each other on a 13.7 mV kick at typical. We first spaced the function sequence so that no small dip came soon after a power-up, which cleared the misses without removing the cause. With the filter in place the function run meets every checkpoint at all four corners, including a dip to 1.063 V 2 us after the fast pin rises.
