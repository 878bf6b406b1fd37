# Drawn watch holding reset after a fast power-up

With the watch simulated from its extracted layout, the function row failed at fast_hot (ff, 3.6 V, 105 C, best-case passives) with 7 errors in the sign-off run of every leaf extracted. After the 1 us vdd ramp with the reference present, level_gate overshoots to 1.42 V against its 1.19 V level, the pin sense's clear conducts, lost rises to 1.4 V and the slow copy is emptied. The permit then comes back about 35 us later, so reset stays asserted through the checkpoints from 4 us to 33 us. With the watch's schematic and the other leaves extracted, the function row has no error at fast_hot.

## Cause

We ran the watch alone with its iref diode, vref at 0.80 V through 1 kOhm and vdd ramped from 0 V to 3.6 V in 1 us, at fast_hot, once from the schematic and once extracted. The extracted cell holds the permit back for the same 34 us as the whole detector.

| Figure | Schematic | Extracted |
|---|---|---|
| level at the end of the ramp | 0.635 V | 0.616 V |
| level_gate, peak | 1.433 V | 1.424 V |
| lost at the end of the ramp | 14 mV | 0.98 V |
| lost, peak | 0.19 V | 1.49 V |
| slow, lowest | 0.800 V | 1.5 mV |
| watch_ok | high from 0.6 us on | low from 1.05 us to 34.2 us |

The level node is not the cause. With the supply at 0 V, an AC source on vdd divides onto level by 0.188 in the schematic and 0.186 in the drawn cell at 100 MHz, so the extracted level sits 19 mV lower at the end of the ramp rather than higher. The overshoot of level_gate is the same in both. It is Cgate's displacement current (157 fF at 3.6 V/us, about 0.56 uA) forced through the 3 nA replica diode, as in the hot-clear notes, and the three attempts below, which all worked on level_gate, could not move it.

In the drawn cell lost starts to rise at 0.59 us, well before level_gate peaks. lost_ref is the diode of the clear's PMOS mirror, and during a ramp it has to follow vdd. Every capacitance from lost_ref to a node that does not rise with vdd is charged through the diode, at 3.6 nA per fF for this ramp, and Mlost_up passes twice that current into lost against the 95 nA of Mlost_down. Extraction puts 11.7 fF from lost_ref to vss, 6.7 fF to vdd, 4.0 fF to pin_ok and 3.8 fF to lost on the node, and 8.0 fF to vss and 3.7 fF to pin_ok on lost. The following runs of the same testbench show that this wiring alone decides the result:

- The extracted netlist with those six capacitors deleted: lost peaks at 0.12 V and the permit holds.
- The schematic with the same six capacitors added: lost is at 1.05 V at the end of the ramp, peaks at 1.80 V, and the slow copy is emptied.
- The schematic with 5 fF from lost_ref to vss and nothing else: lost peaks at 2.36 V. The schematic had less than 5 fF of margin, because Mpin_clear already conducts a little while level_gate is at 1.43 V.
- The extracted netlist without Cgate, so that level_gate lags rather than overshoots: lost still reaches 0.89 V at the end of the ramp.

At the other corners the extracted cell passed, but at typical lost already reached 0.43 V. The hold is therefore not the one of W9 in the design review either, where at the crossing fast_wcs the overshoot of level_gate trips the pin sense itself.

## Attempts

Attempts 1 to 3 are the function bench at fast_hot with the watch extracted. Attempts 4 to 6 were run on the watch alone as above first.

| Attempt | Change | Result |
|---|---|---|
| 1 | Cgate from 10 um to 8.7 um square (157 fF to 120 fF), to take off the 38 fF of vdd-side wiring that extraction puts on level_gate (21.6 fF to bias, 16.1 fF to late_mirror) | 6 errors |
| 2 | Cgate 7.5 um square (90 fF) | 6 errors |
| 3 | the extracted netlist with those two coupling capacitors deleted, Cgate unchanged | 7 errors |
| 4 | Clost, an 8 x 8 um cmim from lost_ref to vdd in the row of small capacitors | lost 2.33 V, slow emptied |
| 5 | an NMOS (0.5u/3.36u) from lost to vss with its gate on pin_ok | function 0 errors at the four corners, not kept |
| 6 | Mlost_hold, a PMOS (1u/1.36u) from vdd to lost_ref with its gate on hold | kept (below) |

- Attempt 4 drew Clost because an ideal 100 fF on lost_ref had kept lost at 0.06 V. Its wiring down to the arrays raised lost_ref's capacitance to vss from 11.7 fF to 31.4 fF, and a capacitor to vdd only postpones the diode's current. Without the diode the node lags vdd by vdd times C_vss / (C_vss + C_vdd), about 1 V at the end of this ramp, and the diode conducts long before that.
- Attempt 5 held lost low while pin_ok was high. pin_ok does not fall to 0 V when the pin is lost, though. It follows vref, 0.5 to 0.7 V while the pin is just below the watch level, and that turns the NMOS partly on. In the watch_reference block testbench at fast_hot the clear of a reference rising in 300 us then let go 15 us early (244 us against 259 us), and the permit came 24.8 us before ref passed the tap instead of 8.8 us. The gate and its strap across row 3 also slowed the pin sense by 1 ns.

## Fix

Mlost_hold (pmos w=1u l=1.36u) ties lost_ref to vdd while hold, the NAND output, is low, that is while watch_ok is high. With the permit up, neither the ramp current of the wiring nor a conducting Mpin_clear reaches lost. When the pin falls below the level, pin_ok falls, the NAND raises hold and watch_ok falls, and the mirror is free again within a few nanoseconds of the pin sense's trip. While watch_ok is low (reference absent or late, or the slow copy still behind), the clear works as before, so every outage still restarts the delay and a slowly rising reference is treated exactly as before.

The mirror is only held off once the permit is up, 0.47 to 0.73 us into the 1 us ramp, and lost peaks at 72 to 83 mV just after that. A much faster vdd ramp would lift lost further, but the fastest ramp of the benches is 1 us.

Mlost_hold stands at the right end of the PMOS row. Its length makes the device and its end dummy exactly as wide as the 2u/4u dummy of Msettled_load that it replaces, so the row keeps its width, and the watch's outline (-62.03, -159.21 to 62.63, 83.81 um) and every label keep their places in the top cell.

## Results

The watch extracted, in the whole detector (signoff sim with the watch's layout added to signoff/polder_watch.toml) and alone:

| Check | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| function errors | 0 | 0 | 0 | 0 |
| lost, peak in the 1 us ramp of the watch alone (mV) | 82 | 83 | 72 | 78 |
| watch_level (signoff/core.toml, V) | not run | 0.5715 | not run | 0.6755 |

- In the function bench at fast_hot lost now peaks at 87 mV instead of 1.45 V, and slow stays at 0.806 V.
- DRC, LVS and the watch's own rule counts pass, and the watch level is unchanged.
- In an outage of the pin for 200 ns (watch extracted, alone), lost reaches 1 V about 5.5 ns later than before, at typical and slow_cold, and the slow copy is still emptied to 0.23 mV or less.
- The extra load on hold delays the watch's response to a lost pin by 0.3 ns extracted (7.3 ns to 7.6 ns at typical, watch alone) and by 0.1 ns in the schematic's block testbench, whose other figures are unchanged (reference watch notes).
- The hot power-up of the crossing fast_wcs is not cured. There the overshoot of level_gate trips the pin sense, watch_ok falls and the mirror is free again, and in the block testbench the permit still drops after the ramp (hot-clear notes).
