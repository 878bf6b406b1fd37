# Slow copy emptied by a hot power-up at 3.6 V

At the crossing fast_wcs (ff, 3.6 V, 105 C, worst-case passives) the watch's block testbench ramped vdd from 0 V in 1 us with the reference present, and watch_ok, high 0.50 us into the ramp, fell again at the end of the ramp and came back only 54.5 us later. On the whole detector that is a release held for about 54 us after a power-up on a healthy rail with a healthy reference. The four sign-off corners and the other seven crossings do not show it.

## Cause

Cgate (0.15 pF from vdd to level_gate) carries about 0.5 uA while vdd ramps at 3.6 V/us, and the replica diode, biased at 3 nA, has to pass it. It does so about 0.3 V above its static V_GS, so at the end of the ramp level_gate reached 1.49 V against 1.19 V settled. With vref at 0.80 V, Mpin and its copy Mpin_clear then saw 0.69 V from gate to source, enough at ff and 105 C: pin_ok fell for about 1.5 us, and lost rose to 3.58 V and emptied the slow copy, which restarts the whole delay.

## Attempt

Mpin_clear at 1u/4u, one twelfth of Mpin, so that lost needs about twelve times the pin sense's current. In the block testbench at fast_wcs lost then stayed low, and the lowest watch_ok from 2 us to 200 us was 15 mV, at 2.0 us: the permit came back once the pin sense recovered instead of waiting for the slow copy. At typical, slow_cold, slow_hot and fast_hot the lost, late and outage figures held (the 200 ns outage still emptied the slow copy to 0.2 mV). It was not adopted: a clear that needs the pin about 100 mV below the watch level lets a short dip of the pin to between about 0.51 V and the level return without the slow copy's delay, while ref is still low, which widens the reference-error case of W6.

## Status

Open, and stated in the datasheet: at ff, 3.6 V and 105 C with worst-case passives a 1 us vdd ramp can hold reset for about 55 us more with the reference present. The hold is on the safe side. A fix keeps the clear's threshold and takes the coupled current off the replica during a ramp, and is left to the next change of the watch.
