# Hysteresis lost on a fast rising rail

With the rail rising from 0 V to 1.32 V in 20 us in fast mode, reset released at 1.081 V at slow_cold, 1.3 mV above the falling threshold instead of 20 mV, and at 1.088 V at slow_hot and 1.092 V at typical.

## Cause

While the tap is well below ref, the tap-side PMOS of stage 1 carries the whole tail and its source follows its gate. That gate then draws about 177 fF less of the ramp current than the compensation capacitors supply for it, so the tap runs 14 to 24 mV above the string's ratio. The error is that missing current times the string's resistance, so it does not shrink with a larger capacitive ratio. Scaling every capacitor by 8 (about 150 pF of MIM) still left only 12.8 mV of margin at slow_cold.

## Fix

A 120 fF cap_cmim (CL1) from the tap is grounded by a small hv NMOS while reset is high, the one state in which the tap rises towards ref. With reset low its plate floats and the divider is as before. The release kick capacitor into the tap grew from 6.3 fF to 6.9 fF to cancel the new switch's charge. The rising_release testbench holds the case as a row of our own, release at least 12 mV above the falling threshold at every corner, and gives 17.8 to 25.6 mV on the extracted core.
