# Reset released during power-up

Two readings of the changed comparator found reset deasserted while vdd ramped up with the rail low. With the first change (a vbp current source in place of the PMOS mirror), the decision node followed vdd through the pull-up as soon as vdd passed the PMOS threshold, while the first stage needed about 1.7 V before it could pull the node down. Reset was low from about 0.65 V to 1.4 V of vdd at tt and to 1.9 V at slow_cold.

## Cause

A current source on the decision node works at a lower supply than the stage that must overcome it. The first fix, a hold device released by the clamp's replica branch, let go too early, because its sense device was twice the replica diode and so won once the replica carried half a unit, at about 1.3 to 1.7 V of vdd, while the comparator tail was still in triode. With the rail at 1.06 V reset then dropped for about 0.7 us.

## Fix

The hold device is released by a branch of its own that stacks a pair-like PMOS diode on a load-like NMOS diode, so it needs the headroom of the first stage. Its sense device was first made 1.25 times its diode, so that release needed 80% of a unit, but that left a micropower mismatch sample at slow_cold with the hold half on in the healthy state. The sense is now three NMOS bias units against one unit of load, on a bias-unit diode, and the long PMOS diode keeps the headroom needed above that of the first stage. The power_up testbench ramps vdd to its corner value in 20 us with the rail at 1.075 V in both modes and sums the time that reset spends low once vdd is above 1.8 V. That time is 0 ns at every corner on the schematic. Below the bias start-up no circuit of the detector can drive reset, so the bench also prints the highest vdd at which reset was low, 0.56 to 1.66 V over modes and corners (schematic, worst at slow_cold in fast mode). The first cut's comparator was no better there: on the same bench it left reset low for 1.4 to 2.2 us in fast mode and 7 to 15 us in micropower mode.
