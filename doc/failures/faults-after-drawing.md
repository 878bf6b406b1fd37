# Circuit faults that stopped reaching the simulation

The planted circuit faults patch a leaf's schematic, and their build was `make netlists`. Once the divider and the bias cell were drawn, signoff/polder_watch.toml simulated both from their extracted layouts, which the patch did not touch. micro_stack_short (the eighth device of the micropower stack with its source on vss) then left current_micro at 3.58 uA at typical, and the fault would have gone uncaught.

## Fix

- Each fault's build is now `make layout`, so the leaf is drawn again from the patched schematic before the rows run.
- The divider's drawing mirrored its row about one Rt unit and refused any string whose Rt count was even, which divider_tap_one_unit_low makes (22 units above the tap, 55 below). The row is now mirrored about one unit of whichever segment has an odd count. With the fault the drawn divider gives a falling threshold of 1.0983 V at typical, and falling_fast fails.
- The bias cell draws the micropower stack as a column, whose series links must run from device to device, so the stack fault cannot be drawn. It was replaced by fast_leg_always_on, the gate of the fast-mode leg Mfast wired to iref instead of fast_gate, a slip the row drawing takes as it is. Micropower mode then draws 196.2 uA at typical, and current_micro fails.
