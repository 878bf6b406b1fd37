# Release kick sized against Ch alone

An intermediate divider had one 0.18 pF capacitor from hystb into node h. After a release at 1.2 V it left h at about 0.116 V, twice its open level of 0.059 V, so the tap sat high and the falling threshold low for several microseconds.

## Cause

The kick must bring both h and the tap to their open levels. Sizing one capacitor into h from Ch alone ignored that Cb carries part of the step to the tap, and that the tap must rise by about 15 mV, of which Cb delivers only half.

## Fix

The divider now has 79 fF from hystb into h and 6 fF into the tap, both from the charge balance of the open network with the stage 1 load. The divider testbench shows the tap within 0.6 mV of its settled level 5 ns after release at typical, and within 1.8 mV at every corner.
