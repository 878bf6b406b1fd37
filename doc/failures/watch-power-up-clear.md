# Watch emptying its slow copy on every power-up

The first watch added to the detector failed the function sequence at typical with four misses (16, 18.9, 21 and 33 us). Reset stayed asserted after the fast pin changed, on a healthy rail with the reference present all the time.

## Cause

In that cut, lost was pulled up by a PMOS whose gate was pin_ok, against a 1 uA iref mirror. The watch's PMOS bias was one 20 nA branch into about 0.4 pF of unit gates, and those gates follow vdd during a power-up. After the 1 us vdd ramp the bias took microseconds to come down, so pin_ok lagged vdd by up to 1.5 V. That was enough to turn the lost pull-up on. lost then emptied the slow copy during each of the sequence's two power-ups, and the permit waited for the slow copy's full delay of about 30 us. The same cut also let slow_ok float high while the slow sense was still unbiased.

## Fix

- lost is now driven by a copy of the pin sense's own current (Mpin_clear into a PMOS mirror) and held low by an iref mirror otherwise. It rises only while the pin is really below the level, which a power-up cannot cause. In runs of the cell with a 1 us vdd ramp lost stays under 11 mV at every corner, and in the block testbench a 200 ns outage of the pin still empties the slow copy to under 0.3 mV.
- The bias branch now carries 47 nA into smaller units (2u/4u), and a 5 x 5 um cmim from the bias node to vss starts it near its level, so the units conduct from the start of the ramp.
- With the reference present the permit now comes 0.5 us after the start of a 1 us vdd ramp, and the function sequence meets every checkpoint.
