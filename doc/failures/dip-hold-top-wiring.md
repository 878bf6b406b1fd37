# Dip hold lost at fast_hot with the top cell's wiring

Once the top cell was drawn, the estimated wire loads of the levels were set to its extracted wiring (layout notes). The sign-off run of the detector then failed dip_hold at fast_hot: after the 200 ns dip to 1.075 V, reset released 98 ns after the rail returned to 1.090 V, inside the hysteresis, and stayed low for 3.7 us. The other corners held with 1.3 to 2.4 mV of margin.

## Cause

The tap's wire load grew from the estimated 5 fF to 10.6 fF. Nothing else mattered: with every other wire load at its new value and the tap's at 5 fF, fast_hot held. The extra capacitance lowers the divider's capacitive ratio below its resistive one, so after the 245 mV fall into the dip the tap stays above its settled level and creeps down with the string's time constant. The rail's 15 mV step back up then takes the tap over ref for about 90 ns, which is long enough for the comparator.

The margin was already small before: 0.22 mV at fast_hot with the estimated loads. Cb was sized for the schematic, and the drawn divider adds about 50 fF on the tap (layout notes). At fast_hot the cmim plates are at their smallest against the stage 1 gates and wiring, which do not follow the cap corner, so the capacitive ratio is lowest there.

## Attempts

dip_hold's hold margin (least ref minus tap between 2.3 and 6 us) with the new wire loads, one run each:

| Cb side | Cb | fast_hot | typical | slow_cold | slow_hot |
|---|---|---|---|---|---|
| 14.74 um | 0.328 pF | released, -19.3 mV | 1.29 mV | 2.43 mV | 2.43 mV |
| 14.46 um | 0.316 pF | 0.37 mV | 1.81 mV | 2.95 mV | 2.96 mV |
| 14.00 um | 0.296 pF | 1.16 mV | 2.64 mV | 3.80 mV | 3.81 mV |
| 13.45 um | 0.272 pF | 2.06 mV | 3.61 mV | 4.78 mV | 4.80 mV |

## Fix

Cb 13.45 um square, which takes out the drawn divider's 50 fF and the top cell's extra 5.6 fF on the tap. The compensation then holds for the drawn detector rather than for the schematic. The divider's step error (divider_step, signoff/core.toml) moved from -2.76 to +0.22 mV over the corners to -1.07 to +2.03 mV, so its worst corner is now 0.97 mV inside the ±3 mV row instead of 0.24 mV. In the same runs response_fast at slow_hot went from 9.43 to 9.33 ns, rising_release at typical from 30.1 to 25.7 mV (at least 12 mV), and function at fast_hot kept 0 errors. The schematic, which lacks the drawn 56 fF, is now over-compensated by that much.
