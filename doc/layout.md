# Core layout

The four preamplifier stages and the comparator are drawn in Magic by layout/core.py, which `make layout` runs after the netlists. The script reads every device size from build/netlist/CELL.spice, generates each finger with the PDK's Magic device generator (nf 1, guard 0, gate contact on top only), and places the fingers in rows. It holds only a placement plan and one wiring scheme, so a change of width, length or finger count in a schematic needs no change in the script. It stops if a plan draws a different number of fingers of a device than the schematic has. build/layout holds the result, and `make layout-png` renders the pictures under doc/layout from the GDS that `signoff extract` writes.

## Wiring scheme

Every cell is built from rows of single fingers, with the same wiring in every row:

- The source and drain of each finger get a Metal2 stub that runs down to one Metal3 strap per net below the row.
- The gate of each finger gets a Metal2 stub that runs up to one Metal3 strap per gate net above the row.
- Each strap ends on a vertical Metal2 spine of its net, which stands on the left or the right of the rows that it serves. Nets on both sides (vdd, vss, common) get a spine on each side, and their straps span the whole row.
- Straps and spines are 0.3 um wide on a 1.0 um pitch. The wide pitch was chosen because a 0.6 um pitch put about 25% more delay on the core (see Results).
- Each row has a tie strip above its gate straps: an n+ tie in the n-well of a PMOS row, a p+ substrate tie beside an NMOS row. Its Metal1 runs out to the spines of the row's rail.
- Every row ends in a dummy finger on each side, the size of its neighbour, with gate, source and drain on the row's rail, so LVS drops it as a shorted device.

Port labels sit on the Metal2 spines in the top cell.

## Floorplan and matching

Rows are listed from top to bottom. A, B are the two sides of a pair. Every pattern reads the same mirrored with its sides exchanged, so outp and outn see mirror-image stubs, equal strap lengths and spines at mirror positions.

| Row | preamp_stage1 to preamp_stage4 | comparator |
|---|---|---|
| 1, n-well on vdd | tail M1 in two halves around the replica unit M9 | tail Mtail |
| 2, n-well on common | input pair M2, M3 | input pair M1, M2 |
| 3, substrate | bleed M6, diodes M4, M5 with the clamp M8 at the centre, bleed M7 | cross pair M5, M6 around the diodes M3, M4 |
| 4, substrate | level shift M10 in two halves around M11, M12 | M7, M8, M12 |
| 5, n-well on vdd | | M9, M10, M11 |

- The input pairs follow an ABBA pattern in the first half of the row and its mirror with the sides exchanged in the second (ABBABAAB at four fingers a side, which is common-centroid, and ABAB at two). The diodes follow the same rule.
- The bleeds of the two sides flank the diodes at equal distance from the centre, and the comparator's cross pair does the same around its diodes.
- The dummies of the pair row are tied to common, not vdd, because a p+ region on vdd inside the common-source well would forward-bias the well junction.
- The comparator's mirror stage and output inverter take the bottom two rows, next to each other, so that the mirror, decision and out nets stay short.

## Areas

Each area is the bounding box reported by the lvs check as CELL.area_um2.

| Cell | Area (um2) |
|---|---|
| preamp_stage1 | 7462 |
| preamp_stage2 | 6236 |
| preamp_stage3 | 4854 |
| preamp_stage4 | 3890 |
| comparator | 3002 |

The cells are large for their device area because every finger has its own diffusion and every net its own straps. The widest row (the tail) sets the width of each stage.

## Checks

`signoff run signoff/core.toml -j 3` runs the kit's KLayout DRC deck and the LVS match on every cell, then simulates the core_delay row on the extracted netlists at the four corners of the drawn core. benches/core_delay.sp biases the core with a 2.0 uA unit current into one PMOS and one NMOS diode (w=2u l=2u), holds inp at 0.80 V through 1 kOhm and steps inn through 100 ohm from 0.852 V to 0.763 V with a 1 ns edge. The delay is timed from the input difference crossing zero to out reaching vdd/2 with 5 fF on out.

The layout fault tests/faults/pair_well_on_vdd.patch gives the pair row of every stage vdd as its rail, so the pair well is tied to vdd. It is caught by the lvs check.

## Results

| Check | Result |
|---|---|
| DRC, every cell | 0 errors |
| LVS, every cell | match |

| core_delay (ns), limit 8.5 | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| extracted layout | 9.79 | 8.93 | 11.30 | 10.91 |

The row is missed at every corner, worst at slow_hot, and stands in signoff/pending. The schematic of the same five cells gives 7.68 ns at typical. The extracted delay grew from 13.7 ns at typical in the first layout, with all spines in a channel outside the widest row and a 0.6 um pitch, to 12.5 ns with spines beside the rows they serve, and to 9.8 ns with the 1.0 um pitch and the comparator's mirror in its own row. At the last step each stage 1 output still carried about 48 fF of wiring and coupling (26 fF to vss and 17 fF to the common-source well), and each comparator load node about 21 fF. Separate fingers also double the drain junction area against shared diffusion. Fingers that share diffusion inside each device would cut both, and that is the next change to the layout.

## Rule counts

The counts of our own rule script are added with that script.
