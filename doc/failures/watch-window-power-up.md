# Window withdrawing the permit after a vdd power-up

The first watch with a window compared vref with its slow copy both ways, and pulled settled down when vref ran more than about 28 mV above slow or 15 mV below it. On the whole detector the function sequence then missed 4 to 7 checkpoints at every corner. After each vdd power-up, with the reference present all the time, reset stayed asserted for 5 to 20 us.

## Cause

Both comparators are micropower PMOS pairs whose wells sit on their common source. When vdd comes up, each common node rises about 1.5 V, charged by one 23 nA unit through the pair's gate-to-well capacitance. That took about 3 us, and the charge it coupled into the gates lifted slow by about 40 mV, which decays with the slow copy's 17 us time constant. vref is held by its 1 kOhm source and did not move. The fall comparator therefore saw vref 40 mV below slow and withdrew the permit. The late comparator, whose offset was only 28 mV, glitched while its pair turned on, because its mirror diode was still charging.

## Attempts on the fall side

- Smaller NMOS mirrors (2u/4u), with and without a 3 x 3 um cmim from each mirror node to vdd: the fall comparator still fired after the power cycle at every corner.
- Smaller inputs on slow (10 um2 instead of 40 um2): the kick fell to about 10 mV, but the permit still dropped after the first power-up at every corner and after the second at slow_cold.
- NMOS input pairs with PMOS mirrors, whose common node moves only about 0.25 V: the kick stayed at 10 to 15 mV, the permit came 7 to 18 us after the power-up, and it still dropped after the second one.

A comparator that holds its settled state with a built-in offset of 15 mV cannot ride out a kick of 10 to 40 mV on a node that recovers in tens of microseconds.

## Fix

The fall side is dropped. The late side keeps a large offset, width ratio 4 (about 54 mV at 27 C), on small inputs (2u/2u against 8u/2u), so the kick on slow is about 4 mV, and a 4 x 4 um cmim from its mirror node to vdd starts the mirror near its level. In the power-cycle runs of the cell the permit now holds after both power-ups at every corner, and the function sequence meets every checkpoint. A reference that falls is caught when the pin crosses the watch level, and until then it acts as a reference error. This stands in the datasheet and in the design review (W6).
