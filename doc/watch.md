# Reference watch

The watch gives the comparator a release permit, watch_ok. It is high only while the vref pin is above a fixed fraction of vdd and a slow copy of the reference filter has caught up with it, that is while the reference is present and no longer rising. While watch_ok is low the comparator's power-up hold keeps reset asserted, so a reference that is missing, low or late can no longer make a low rail read healthy.

The watch has a fixed bias of its own in both modes, so it draws the same current in each.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply |
| vss | ground | ground |
| iref | input | the bias cell's iref diode node, gates of the watch's NMOS mirrors |
| vref | input | the reference pin, ahead of the reference filter |
| watch_ok | output | rail-to-rail permit, gates Mpermit and Mpermit_up in the comparator |

## Circuit

The watch level is the node level of an rhigh string across vdd, 162 units above and 38 below, so k = 0.19 and the level sits 0.57 to 0.68 V over the supply range, 120 mV or more below the reference.

- Pin sense. Mpin is a common-gate NMOS with its source on the vref pin and its gate on level_gate, which a replica diode (Mreplica, 3 nA) holds one V_GS above level. It works against one PMOS unit into pin_ok. While the pin is healthy Mpin is off and pin_ok sits at vdd with no current. When the pin falls below the level, the reference source itself drives Mpin's source, so pin_ok is pulled down with microamperes rather than a tail current. The schematic asserts 5.0 to 6.2 ns after a lost pin.
- Window. 80 rhigh units and 2.1 pF (the reference filter's cmim cell) copy the reference filter about five times slower, into the node slow. A micropower comparator, a PMOS pair with an NMOS mirror and one unit of tail, pulls settled down while vref runs more than about 54 mV above slow. The offset is set by the width ratio of the pair (Mlate_pin is four times Mlate_slow, n V_T ln 4 in weak inversion), so it is proportional to absolute temperature. It is about ten times the pair's random offset as estimated from the kit's A_VT (about 4.3 mV sigma with the mirror), and a window held closed by mismatch would hold reset for good. The ref_watch_level rows would then find no level, so their 30 mismatch samples at each corner also check that no sample's window is closed. After a late reference step the permit comes once slow is within 54 mV of vref, about 2.7 of its time constants later, when ref is within 20 uV of its final value.
- Clear. Mpin_clear is a copy of Mpin whose current is mirrored into the node lost. lost drives Mclear, which empties the slow copy, so every outage of the pin restarts the whole delay, however short. lost is held low by a 95 nA iref mirror and rises only while Mpin_clear conducts. While watch_ok is high, Mlost_hold also ties the mirror's diode (lost_ref) to vdd. During a power-up the wiring of lost_ref draws the ramp current through that diode, and in the drawn cell this alone emptied the slow copy at fast_hot (design failure notes). Once the permit has come, the mirror stays off until the pin sense trips.
- watch_ok is pin_ok AND settled, a CMOS NAND and inverter at the rated lengths.

| Device | Size | Role |
|---|---|---|
| RT, RB | 162 and 38 rhigh units, w=0.5u l=30.78u | vdd string, 20 MOhm, 0.165 uA at 3.3 V |
| CB, CT | 4 x 0.45 pF to vss, 0.42 pF from vdd | compensation of the string |
| MF | two nmos w=1u l=20u in series, gates on iref | 47 nA into the bias diode in both modes |
| Mbias | pmos w=4u l=4u ng=2 | bias diode, two units of 23 nA |
| Cbias | cap_cmim 5 x 5 um to vss | starts the bias near its level on a power-up |
| Msource, Mreplica | pmos w=1u l=32u, nmos w=1u l=4u | 3 nA replica, level_gate one V_GS above level |
| Cgate | cap_cmim 10 x 10 um to vdd | starts level_gate near 0.3 vdd on a power-up |
| Mpin, Mpin_load | nmos w=12u l=4u ng=3, pmos w=2u l=4u | pin sense |
| Mpin_clear, Mlost_ref, Mlost_up, Mlost_down, Mclear | nmos 12u/4u ng=3, pmos 2u/4u, pmos 4u/4u, nmos 1u/20u, nmos 1u/0.6u | clear of the slow copy |
| Mlost_hold | pmos 1u/1.36u, gate on hold | holds the clear's mirror off while watch_ok is high |
| RS, CS | 80 rhigh units, 4 x 0.52 pF | slow copy |
| Mtail_late, Mlate_slow, Mlate_pin | pmos 2u/4u, pmos 2u/2u, pmos 8u/2u ng=2 | window pair, wells on the common source |
| Mlate_mirror, Mlate_diode, Clate | nmos 4u/8u, cap_cmim 4 x 4 um to vdd | mirror, started near its level on a power-up |
| Mlate_sense, Msettled_load | nmos 1u/1u, pmos 2u/4u | second stage into settled |
| NAND, inverter | pmos 1u/0.5u, nmos 1u/0.6u | watch_ok |

- The string's capacitors are in the ratio of its segments (CT/CB = 38/162), so level is 0.19 vdd from the first nanosecond of a power-up. Without them the string's own capacitance to substrate, about 0.66 pF spread along 20 MOhm, held level near 0 V for a microsecond, and with vref at 0 V the main path released reset during a 1 us vdd ramp (see the design failure notes). Supply ripple therefore reaches level at 0.19 of its amplitude, 19 mVpp for 100 mVpp, against at least 120 mV between the level and the reference.
- The replica's 3 nA flows into the string and lifts the level node by 3 to 7 mV over the corners. Mpin is 12 replica widths at 8 times the replica current, so it trips 3 to 10 mV below the node, and the watch level lands within 8 mV of 0.19 vdd at every corner. In a DC sweep vref and slow are equal, so the window plays no part in the level.
- The gates of the NAND and inverter, and Mclear, swing the whole supply and use the rated lengths. Mpin and Mpin_clear see up to 3.6 V from drain to source and 1.3 V from gate to source.
- The window's inputs are small because their gates sit on slow. When vdd comes up, the pair's common node rises about 1.5 V, and its gate-to-well capacitance kicks slow. With 2u/2u on slow the kick is about 4 mV, in the safe direction (slow above vref). A mirror that started from 0 V let late_out glitch while the pair turned on, and Clate starts it near its level instead (see the design failure notes).
- Only the string, the bias diode, the replica and the window's tail draw current while the reference is healthy. pin_ok, settled and lost sit at a rail with their loads off.

## Timing

The figures are the schematic's, from the testbenches below. The drawn watch is slower, both after a lost pin and after a late reference.

| Case | Behaviour |
|---|---|
| vdd power-up, reference present | permit 0.50 to 0.67 us after the start of a 1 us vdd ramp, and it holds. slow is already charged, so there is no delay. At the crossing fast_wcs (ff, 3.6 V, 105 C, worst-case passives) the permit falls again at the end of the ramp and returns 54.5 us later (design failure notes) |
| vdd power-up, reference absent | watch_ok stays under 54 mV through a 1 us vdd ramp |
| reference lost | watch_ok falls 5.0 to 6.2 ns after the pin crosses 0.4 V |
| reference late (step) | permit 29 to 88 us after the step |
| outage of 200 ns | slow is emptied, and the permit returns 28 to 88 us after the pin |
| reference rising in 100 us, rail below threshold | no permit while ref is below the tap |
| reference rising in 300 us | as above at typical and slow_cold; at slow_hot and fast_hot the permit comes 11 and 9 us before ref passes the tap, and at the crossings fast_hot_low and slow_bcs (3.0 V, 105 C, best-case passives) 54 us before |
| reference falling in 10 us or 100 us, rail below threshold after a trip | caught when the pin crosses the level, after 1.3 to 2.3 us or 15 to 28 us of permit with ref below the tap |

The window sees a reference that rises faster than about 54 mV per slow time constant, 3 mV/us at typical and 6 mV/us at fast_hot. A reference that rises more slowly, such as a 0 to 0.8 V ramp of 1 ms, is taken for a settled one at every corner. A falling reference is seen only when the pin crosses the level. In both cases the main path's threshold follows the reference (1.35 times vref) in the meantime, as for any reference error.

## Testbenches

benches/blocks/watch.sp runs copies of the cell, each with its own 1 uA into an iref diode of the bias cell's size, vref through 1 kOhm and 10 fF on watch_ok. A DC sweep of vref from 0.8 V down finds the level of watch_ok and of each sense. Transient copies see vref fall to 0 V in 10 ns, step from 0 V to 0.8 V, and fall to 0 V for 200 ns, and two copies see vdd ramp from 0 V in 1 us with vref present and absent. A copy of the reference filter (16 units, 2.1 pF and the stage 1 gates as 0.3 pF) shows how far ref has settled when the permit comes.

benches/blocks/watch_reference.sp adds the filter copy to watches that see slow and late references: vref rising from 0 V to 0.8 V in 100 us, 300 us and 1 ms with the rail at 1.05 V after a trip, falling from 0.8 V to 0 V in 10 us, 100 us and 1 ms with the rail at 1.075 V after a trip, and stepping up 0.5 us after a 1 us vdd ramp. It sums the time with watch_ok high while the filter copy is below the tap with the switch closed (0.7636 V and 0.7818 V).

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/watch.sp CORNER` and `benches/blocks/watch_reference.sp`, run folders build/blocks/watch/CORNER and build/blocks/watch_reference/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| supply_na | 239.0 | 173.2 | 220.7 | 367.1 |
| level_v | 0.6253 | 0.5738 | 0.5652 | 0.6763 |
| level_ratio | 0.1895 | 0.1913 | 0.1884 | 0.1878 |
| lost_ns | 4.99 | 5.03 | 6.24 | 5.20 |
| late_us | 52.0 | 88.0 | 52.6 | 29.2 |
| late_ref_short_mv | 0.008 | 0.004 | 0.011 | 0.017 |
| outage_us | 51.7 | 87.8 | 52.5 | 27.8 |
| power_up_us | 0.58 | 0.67 | 0.53 | 0.50 |
| power_up_lowest_v | 3.3 | 3.0 | 3.0 | 3.6 |
| absent_peak_v | 0.041 | 0.054 | 0.037 | 0.0001 |
| bad_late_100u_us, bad_behind_us | 0 | 0 | 0 | 0 |
| bad_late_300u_us | 0 | 0 | 10.6 | 8.8 |
| bad_late_1m_us | 142.7 | 157.5 | 226.6 | 98.2 |
| bad_lost_10u_us | 1.66 | 2.03 | 2.30 | 1.30 |
| bad_lost_100u_us | 20.2 | 25.5 | 27.7 | 15.0 |
| bad_lost_1m_us | 206.1 | 267.2 | 280.6 | 145.0 |

The same two testbenches at the eight crossings of the ranges are in the crossings notes. The watch level over mismatch, and the whole detector with a reference lost at power-up, late, or dropped during a trip, are rows of the sign-off run (README).
