# Drawn watch holding reset after a fast power-up

With the watch simulated from its extracted layout, the function row failed at fast_hot (ff, 3.6 V, 105 C, best-case passives) with 7 errors in the sign-off run of every leaf extracted. After the 1 us vdd ramp with the reference present, level_gate overshoots to 1.42 V against its 1.19 V level, the pin sense's clear conducts, lost rises to 1.4 V and the slow copy is emptied. The permit then comes back about 35 us later, so reset stays asserted through the checkpoints from 4 us to 33 us. This is the hold of W9 in the design review, which the schematic showed only at the crossing fast_wcs (worst-case passives). With the watch's schematic and the other leaves extracted, the function row has no error at fast_hot.

## Attempts

Each attempt is the function bench at fast_hot with the watch extracted.

| Attempt | Change | Errors |
|---|---|---|
| 1 | Cgate from 10 um to 8.7 um square (157 fF to 120 fF), to take off the 38 fF of vdd-side wiring that extraction puts on level_gate (21.6 fF to bias, 16.1 fF to late_mirror) | 6 |
| 2 | Cgate 7.5 um square (90 fF) | 6 |
| 3 | the extracted netlist with those two coupling capacitors deleted, Cgate unchanged | 7 |

None removed the hold, so the overshoot does not come from the coupling of level_gate alone, and its cause in the drawn cell is not yet found. Until it is, signoff/polder_watch.toml simulates the watch from its schematic, and signoff/pending lists the extracted watch as not yet signed off in the whole detector. The drawn watch passes DRC, LVS, its own rule counts and its watch_level row in signoff/core.toml.
