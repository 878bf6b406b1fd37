# Reset released during a fast power-up with no reference

With vref at 0 V and vdd ramped from 0 V in 1 us, the whole detector in fast mode released reset. Reset fell to 0 V about 1 us into the ramp at typical and 1.9 us at slow_cold. The 20 us ramp of the ref_lost testbench did not show it.

## Cause

The watch level came from the rhigh string with 0.45 pF of filter capacitance on its tap. The string's own capacitance to substrate, about 0.66 pF spread along 20 MOhm, and that filter held level near 0 V for more than a microsecond. With vref at 0 V as well, both senses compared 0 V with a level near 0 V and could not decide. By then the main path's ready branch had come up and released the power-up hold.

## Fix

The string's capacitors are now in the ratio of its segments, 1.8 pF from level to vss and 0.42 pF from vdd to level. They outweigh the string's own capacitance, so level is 0.19 vdd from the first nanosecond of the ramp. A 0.15 pF cmim from vdd to level_gate starts the replica node near its level too. With a 1 us ramp and vref at 0 V, reset now stays asserted above 1.8 V of vdd in both modes at every corner, and watch_ok stays under 61 mV in the block testbench. Supply ripple now reaches level at 0.19 of its amplitude, which the at least 120 mV between the level and the reference absorbs.
