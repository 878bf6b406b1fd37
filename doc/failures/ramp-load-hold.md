# Holding the ramp load on vref

A reading of the divider found that the ramp load's plate (CL1) floats while reset is low and bleeds towards vss, so the next trip kicks the tap. We tried the fix that the reading proposed: CL1 from a node of its own to vss, an NMOS on hyst joining that node to the tap, and a hold on vref while reset is low, first an NMOS on hystb and then a PMOS on hyst with its well on vref, so that the two switches could never conduct together.

## What went wrong

With the NMOS hold, the operating point failed at typical (singular matrix in the string) until rshunt was set. With the PMOS hold the operating point converged, but the DC threshold sweeps at slow_cold then found the other state 1.6 to 2 mV early in one mode or the other (threshold_fast falling at 1.0815 V against 1.0799 V, or threshold_micro rising at 1.1019 V), and which sweep jumped changed with rshunt from 1e12 to 1e15. The other corners were unchanged. We did not find why within this round.

## What was kept

The divider keeps the floating plate. A testbench of our own (dip_hold) starts from the operating point with the rail at 1.32 V, which is the bled state, and runs the dip case. Reset holds at every corner, with 4.8 to 6.8 mV of tap margin against 7.3 mV, so the plate's memory costs up to 2.5 mV of hold margin right after a trip. The design review carries this as R25.
