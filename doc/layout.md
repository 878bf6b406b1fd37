# Layout

Every leaf of the detector is drawn by a script, and `make layout` runs them after the netlists. layout/core.py draws the MOS cells (the four preamplifier stages, the comparator, the bias cell and the output driver) and the MOS rows of the watch. layout/arrays.py holds the rhigh and cmim arrays and draws the divider, and layout/watch.py draws the reference watch from both. layout/top.py places the nine leaves in the top cell polder_watch and wires them. signoff/core.toml judges the nine drawn cells, and signoff/ip.toml the top cell.

## MOS cells

The MOS cells are drawn in Magic by layout/core.py. The script reads every device size from build/netlist/CELL.spice and places each device as one or more units in rows. A unit is one device from the PDK's Magic generator with nf fingers (guard 0, gate contacts on top only), so its fingers share source and drain. LVS merges the parallel fingers of all units of a device into its one schematic device with ng fingers. The script holds only a placement plan and one wiring scheme, so a change of width or length in a schematic needs no change in the script. It stops if a plan draws a different number of fingers of a device than the schematic has. `make layout` writes build/layout/CELL.mag and CELL.gds, and `make layout-png` renders the pictures under doc/layout from the GDS that `signoff extract` writes.

## Wiring scheme

Every row has the same wiring:

- The source and drain columns of each unit get a Metal2 stub that runs down to one Metal3 strap per net below the row.
- The gate of each finger gets a Metal2 stub that runs up to one Metal3 strap per gate net above the row.
- A diode-connected unit joins its gate pads to its drain columns on Metal2 just above the device and has no gate strap.
- Each strap ends on a vertical Metal2 spine of its net, which stands on the left or the right of the rows that it serves. Nets on both sides (vdd, vss, common) get a spine on each side, and their straps span the whole row. An inner net that has only one strap (the comparator's sink and starve) has no spine.
- Straps and spines are 0.2 um wide on a 1.0 um pitch. Signal straps and spines (each stage's outp, outn and common, and the comparator's common, load_inp, load_inn, sink and decision) keep an extra 0.5 um to their neighbours.
- Each row has a tie strip above its gate straps: an n+ tie in the n-well of a PMOS row, a p+ substrate tie beside an NMOS row. Its Metal1 runs out to the spines of the row's rail.
- Every row ends in a single-finger dummy on each side, the size of its neighbour, with gate, source and drain on the row's rail, so LVS drops it as a shorted device.

Three choices in the device drawing keep the output nodes light:

- A unit with an even number of fingers has the source on both outer columns, so the drain gets the fewest columns.
- The diffusion contacts and the via stack cover only the middle of each finger, 8% of its width or 0.6 um, whichever is longer. Full-height contact columns coupled each drain to the source columns beside it. The 0.6 um keeps the Metal1 column above its minimum area.
- The units of a row stand on one line at the bottom of their diffusion, so the stubs to the straps below are short.

Port labels sit on the Metal2 spines in the top cell.

## Floorplan and matching

Rows are listed from top to bottom. A, B are the two sides of a pair.

| Row | preamp_stage1 to preamp_stage4 | comparator |
|---|---|---|
| 1, n-well on vdd | tail M1 in two halves around the replica unit M9 | tail Mtail |
| 2, n-well on common | input pair M2, M3 | input pair M1, M2 |
| 3, substrate | bleed M6, diodes M4, M5 with the clamp M8 at the centre, bleed M7 | M5, M3, M4, Mclamp, M3, M4, M6 |
| 4, substrate | level shift M10 in two halves around M11, M12 | sink M8, Mcascode, Mhold |
| 5, n-well on vdd | | Mready_feed, Mready_pair, Mrep, Mready_load, pull-up Mpull, M11 |
| 6, substrate | | Mstarve, M12 |
| 7, substrate | | Mshift, Mreplica, Mready_diode, Mready, Mpermit |
| 8, n-well on vdd | | Mpermit_up |

- The input pairs are built from two-finger units with the common source outside and the drain in the middle. A pair follows an ABBA pattern in the first half of the row and its mirror with the sides exchanged in the second: ABBAAB in stage 1 (three units a side), ABAB in stage 2 and in the comparator, AB in stages 3 and 4 (one unit a side).
- Every pattern reads the same mirrored with its sides exchanged, so the two outputs of a stage, and load_inp and load_inn, see mirror-image stubs, equal strap lengths and spines at mirror positions.
- ABBAAB is not common-centroid, because three units a side cannot be, and its centroids are a third of a unit pitch apart. Stages 3 and 4 keep one unit a side, because single-finger ABAB there put the slow_hot delay back over the limit (8.58 ns), and their offset is divided by the gain of the stages ahead of them.
- The stage diodes follow the pair rule around the clamp. The bleeds of the two sides flank them at equal distance from the centre.
- The comparator's diodes and cross pair are interdigitated in units of two and one fingers around Mclamp (fingers 2, 2, 1, 1, 1, 2, 2), and the row is its own mirror with the sides exchanged.
- The dummies of the pair row are tied to common, not vdd, because a p+ region on vdd inside the common-source well would forward-bias the well junction.
- Rows 4 to 6 of the comparator are flush right, with the decision devices at their right ends beside the decision spine. The output inverter has a row of its own below the pull-up, so the decision gate straps of M11 and M12 lie in the channels next to the drain straps of Mpull. Note that load_inn also drives the gates of M8 in row 4, so it carries one strap more than load_inp.

### Bias cell and output driver

The bias cell has three rows and two columns. The PMOS row on vdd holds Mvbp in two single-finger halves around Mvbn_feed, an inner dummy, and the fast-pin inverter's PMOS. The NMOS mirror row holds Mref between the two halves of Mfast, with dummies at both ends. The third row holds Mvbn, an inner dummy, the mode switches Smicro, Sground and Sfast and the inverter's NMOS. The inner dummies keep the inverter and the switches off the ends of the mirror devices.

- The micropower stack Mmicro1 to Mmicro15 is one column right of the spines, 2.85 um from device to device. Each series node runs on Metal2 just outside its stripe, on alternate sides, and iref is one straight Metal2 line through all the gate pads. A p+ tie runs the height of the column.
- Mdecouple stands beside it as three two-finger units in a well of its own, with Metal1 bars to its n+ tie.
- The column nets reach their spines over Metal3 buses above the top row.

The output driver is one PMOS row (M1, M5, M3, M7) over one NMOS row (M2, M6, M4, M8), with the input and first on the left and the outputs on the right.

## Resistor and capacitor arrays

layout/arrays.py draws rhigh units (w 0.5 um, l 30.78 um, from the kit's generator with bar 0) side by side on a 1.5 um pitch, each row with a dummy on vss at both ends. A segment's units are chained by Metal3 tracks above and below the row, and a chain continues from row to row. The capacitors are square cap_cmim cells from the generator (guard 0) in a grid with a ring of dummy cells on vss, top plates bridged on TopMetal1 and bottom plates joined by Metal5 tabs, each group reaching Metal4 through a via stack in the gap before the ring. The MIM sits between Metal5 and TopMetal1, so the capacitor arrays stand over the resistor rows, whose wiring is on Metal1 to Metal3.

Magic writes rhigh without the EXTBlock (111/0) and nSD (7/0) layers, so the scripts add them over each resistor body in a copy of Magic's GDS (CELL_raw.gds to CELL.gds). The configurations judge that GDS, not the .mag.

A linear gradient of sheet resistance cancels in a ratio to first order when every segment of the ratio has its centroid at the same point. arrays.py computes the shift of a threshold for a given gradient from the unit centres of the drawing, and each script prints it for 1% per 100 um in x and in y.

### Divider

The 97 rhigh units of the string and the reference filter stand in one row with a dummy at each end, under the middle of the capacitor array. Rt (21 units), Rb (56), Rh (4) and the reference filter (16) are spread evenly along the row, which is its own mirror about one Rt unit at its centre. rail, h and vref reach Metal2 spines on the left of the row, tap, vss and ref on the right.

The capacitor array is 3 by 6 cells at a 20.6 um pitch inside a ring of 17.27 um dummies:

| Row | Cells |
|---|---|
| 1 | Ch Ch Ch Ct Ct Cr |
| 2 | Ch Ch Ch Ch Cr Cr |
| 3 | Ch Ch Ch Ct Ct Cr |

The reference filter's cells keep their 18.70 um side, so its tuned 2.1 pF and its kick match are unchanged. Cb, CL1, CK2 and CK1 stand in a column on the right, with the switches M1 and M2 and their p+ tie below them. Top plates are on tap, h and ref, bottom plates on rail and vss.

From the placement, a gradient of 1% per 100 um moves the falling and rising thresholds by 0.000 mV in x and in y (printed by `make layout`). The same units in the schematic's order would move the falling threshold by -1.70 mV in x.

### Reference watch

The watch is built from the top down: four MOS rows drawn by core.py (a PMOS row on vdd, the window pair in its own well on common_late, and two NMOS rows), a band of Metal3 lines, one a net, joining the row spines to the arrays, then the rhigh array of 4 rows of 70 units, with the capacitor array over its upper rows and Metal4 trunks on both sides.

- The k = 0.19 string (162 units above level, 38 below) is spread so that its two parts share one centroid: every row holds its share of RB (10, 9, 9 and 10 units) spread through RT, and rows 3 and 4 are rows 2 and 1 reversed. The slow copy of the reference filter takes 10 units at each row end. From the placement, a gradient of 1% per 100 um moves the watch level by 0.000 mV in x and in y. The same array filled in reading order with RB as one block would move it by +0.71 mV in x and -2.53 mV in y.
- The capacitor array is CS (4 cells), CB (4) and CT in a 3 by 3 grid inside a ring of 16 dummies of CS size on vss. Cbias, Cgate and Clate stand in a row below it.
- The window pair reads Mlate_pin finger, Mlate_slow, Mlate_pin finger, so the two sides of the 4:1 pair share one centroid. Its dummies are tied to common_late.
- Mlost_hold ends the PMOS row. Its length (1.36 um) makes the device and its end dummy exactly as wide as the 2u/4u dummy of Msettled_load that they replaced, so the row, the spines and the ports did not move when it was added.

## Areas

Each area is the bounding box reported by the lvs check as CELL.area_um2.

| Cell | Area (um2) |
|---|---|
| preamp_stage1 | 5921 |
| preamp_stage2 | 5024 |
| preamp_stage3 | 3989 |
| preamp_stage4 | 3295 |
| comparator | 5703 |
| bias | 3194 |
| output_driver | 608 |
| divider | 20209 |
| watch | 30295 |
| all nine | 78238 |

The leaves alone take 78,240 um2 against the plan's 55,000 um2 for the whole detector. The divider's capacitor array with its ring (196 by 103 um) is about a third larger than planned, and the watch, which the plan put under the divider's capacitor array, is a cell of its own with arrays of its own. The MOS rows of the watch are about 120 um wide because of its long devices (up to 32 um).

The widest row (the tail) sets the width of each stage. The comparator is taller than the stages because it has eight rows. The permit devices of the reference watch added 12.2 um of height (5035 to 5703 um2). Mpermit_up has a short row of its own at the bottom, because a watch_ok gate strap in the row of Mready_load would have made that row taller and lengthened the decision spine that crosses it.

## Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck and the LVS match on every drawn cell, our own rule counts on each, and one row on each cell alone on its extracted netlist at the four corners of the drawn cells:

| Row | Bench | Limit | Why |
|---|---|---|---|
| core_delay | core_delay.sp: the preamplifier and the comparator, biased by a 2.0 uA unit into one PMOS and one NMOS diode (w=2u l=2u), inp at 0.80 V through 1 kOhm, inn stepped through 100 ohm from 0.852 V to 0.763 V with a 1 ns edge, from the input difference crossing zero to out at vdd/2 with 5 fF on out | at most 8.5 ns | the core's share of the 10 ns response |
| divider_step | divider_step.sp: the rail stepped from 1.15 V to 1.03 V with a 1 ns edge through 5 ohm, 270 fF of stage 1 gate on the tap and on ref, the tap's step 5 ns after the edge against the ideal 88.9 mV | -3 to 3 mV | the divider's share of the response budget |
| bias_tail_fast, bias_bleed_fast | bias_units.sp: iref 1 uA, one tail unit on vbp and one bleed unit on vbn with their drains where a stage holds them | 1.55 to 2.3 uA | the planned 172 uA stays under 200 uA, and the 6.5 ns of preamplifier and comparator within the 10 ns response |
| bias_tail_micro, bias_bleed_micro | the same in micropower mode, 18 us after the pin falls | 24 to 39 nA | the planned 3.18 uA stays under 4 uA, and the 720 ns within 1000 ns |
| bias_tail_ratio, bias_bleed_ratio | the same, fast over micropower | 51 to 83 | K = 60 with the fast unit at 2.0 uA and the micropower unit within its bounds |
| driver_delay | driver_delay.sp: the driver alone, its input driven with a 1 ns edge through 100 kOhm, reset into 50 fF, hyst and hystb loaded with the divider's switch gates and kick capacitors | at most 1.2 ns | the driver's share of the fast response |
| watch_level | watch_level.sp: the watch alone, iref 1 uA into a diode, vref through 1 kOhm swept down from 0.75 V, the level at which watch_ok falls | 0.50 to 0.72 V | the window of the whole detector's watch-level rows |

The layout fault tests/faults/pair_well_on_vdd.patch gives the pair row of every stage vdd as its rail, so the pair well is tied to vdd. It is caught by the lvs check.

## Results

All figures in this section come from the extracted layouts, from `signoff run signoff/core.toml` on the nine drawn cells in the clean-clone CI at commit 6335d4c, with the README's solver options and the top cell's wiring as the core's wire loads. That run ended with SIGNOFF OPEN: every check passed but core_delay, which is 8.58 ns at slow_hot against 8.5 ns and stands in signoff/pending (design failure notes, core-delay-top-wiring).

| Check | Result |
|---|---|
| DRC, every cell | 0 errors |
| LVS, every cell | match |
| own rule counts, every cell | 0 |
| layout fault pair_well_on_vdd | caught by lvs |

| Row (limit) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| core_delay (at most 8.5 ns) | 7.40 | 6.74 | 8.58 | 8.35 |
| divider_step (-3 to 3 mV) | 0.67 | 2.03 | 1.87 | -1.07 |
| bias_tail_fast (1.55 to 2.3 uA) | 2.069 | 2.052 | 2.047 | 2.084 |
| bias_bleed_fast (1.55 to 2.3 uA) | 2.031 | 1.999 | 2.015 | 2.061 |
| bias_tail_micro (24 to 39 nA) | 33.89 | 33.77 | 33.83 | 34.14 |
| bias_bleed_micro (24 to 39 nA) | 33.99 | 33.41 | 34.06 | 34.60 |
| bias_tail_ratio (51 to 83) | 61.06 | 60.78 | 60.51 | 61.04 |
| bias_bleed_ratio (51 to 83) | 59.76 | 59.84 | 59.17 | 59.56 |
| driver_delay (at most 1.2 ns) | 0.557 | 0.577 | 0.822 | 0.564 |
| watch_level (0.50 to 0.72 V) | 0.6235 | 0.5715 | 0.5635 | 0.6755 |

- When the divider was first drawn its step error moved from +0.63 mV (schematic, typical) to -1.09 mV, and from -0.89 to -2.76 mV at fast_hot, 0.24 mV inside the row. The drawn divider puts about 50 fF more on the tap (32.5 fF to vss, mostly the fringe of the top plates, and about 8 fF of Metal4) and 29 fF on ref. Cb 14.30 um square instead of 14.74 um would have brought fast_hot to -2.18 mV in the extracted netlist, but would have moved the schematic's tuned figures too, and was not done then. Once the top cell was drawn, Cb was cut to 13.45 um for the drawn divider and wiring (design failure notes, dip-hold-top-wiring), which gives the figures above.
- The bias cell's wiring is 34.5 fF on iref, 16.3 fF on fast_gate, 13.9 fF on fastb and 10.9 fF on vbn, against the 1 to 3 fF that the schematic estimated. The output driver's first node carries 9.8 fF.
- The watch level of the drawn watch equals its schematic's at typical (0.6235 V).

| core_delay (ns), limit 8.5 | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| extracted layout, estimated wire loads (run at 18c4ca8) | 7.32 | 6.67 | 8.48 | 8.27 |
| extracted layout, top cell's wiring (CI at 6335d4c) | 7.40 | 6.74 | 8.58 | 8.35 |
| schematic, attempt 2 | 7.09 | 6.38 | 8.20 | 8.11 |

With the estimated wire loads the row was met at every corner, with 0.02 ns to spare at slow_hot, and with the drawn top cell's wiring it is 0.08 ns over (design failure notes, core-delay-top-wiring). The extracted figures are those of the comparator with its permit devices; without them they were the same to 0.1 ps, and the decision node's extracted capacitance is 8.22 fF in both. The ready branch of the comparator, added after attempt 2 (a PMOS unit, a long PMOS diode, an NMOS diode and three sense units), took 0.05 ns of the 0.07 ns that attempt 2 left. The schematic row is `signoff sim` of the same bench on the schematics of the five cells at attempt 2, with the configuration's layout key emptied. Wiring capacitance in the extracted netlists (CELL.wiring_fF of the pex check) is 149, 118, 102 and 85 fF for stages 1 to 4 and 182 fF for the comparator (155 fF before the permit devices, most of the difference between vdd and vss). Each stage 1 output carries 17 to 18 fF of wiring and coupling, the comparator's load_inp and load_inn 11 and 15 fF, and its decision node 8 fF.

The decision node dominates the delay. Deleting the extracted wiring capacitors of one net at a time from the slow_hot deck moved the delay by about 0.1 ns per fF on decision, and by far less on the load nodes and on the stage outputs.

## Attempts

| Attempt | typical | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|
| 1 | 9.79 | 8.93 | 11.30 | 10.91 | `signoff run signoff/core.toml` at commit 69d66d1 |
| 2 | 7.28 | 6.62 | 8.43 | 8.23 | `signoff run signoff/core.toml -j 3` at commit b204407 |

Attempt 1 drew every finger as its own device with its own diffusion, and the comparator was the earlier circuit without the clamp, the cascoded sink and the pull-up current source. Each stage 1 output carried about 48 fF of wiring and coupling (26 fF to vss and 17 fF to the common-source well), each comparator load node about 21 fF, and the drain junction area was about twice that of shared diffusion. The schematic then gave 7.68 ns at typical. Before that, the delay had come down from 13.7 ns at typical, with all spines in a channel outside the widest row and a 0.6 um pitch, to 12.5 ns with spines beside the rows they serve, and to 9.8 ns with the 1.0 um pitch.

Attempt 2 redrew the comparator for its present schematic and changed the wiring step by step. Each step was measured with a full run at its commit.

| Step | Commit | typical | slow_hot |
|---|---|---|---|
| shared diffusion in multi-finger units, new comparator | 3ab8845 | 8.50 | 9.79 |
| shorter via columns, extra space around signal straps and spines | dc06526 | 8.09 | 9.34 |
| contacts in the middle of each finger | 147bdc9 | 7.81 | 9.01 |
| diode gates joined to their drains, no gate strap | becca27 | 7.72 | 8.89 |
| units on one diffusion line | 9d18e6e | 7.67 | 8.84 |
| decision devices beside their spine, no spine for one-strap nets | 4e7d1c3 | 7.59 | 8.73 |
| inverter in its own row, decision rows flush right | cc930c6 | 7.34 | 8.50 |
| straps and spines 0.2 um wide with endcaps | 345dc31 | 7.28 | 8.43 |

## Rule counts

Besides the kit's DRC deck, scripts/layout_rules.py counts two of the kit's rules on each cell's GDS from `make layout`. LU.b asks that every part of an N+ area outside NWell lie within 20 um of a p+ substrate tie outside NWell. The wide-line rule asks for 0.22 um beside a Metal1 line wider than 0.3 um and 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. Wide lines are found as in the kit's deck, by shrinking and regrowing the metal by half the width limit, but the spacing is measured without shielding, because the kit's form of the check misses two wide lines that face each other. Each count is the number of violating places in the flattened cell.

The script runs in signoff/core.toml as one command bench a cell (on the post-processed GDS for the divider and the watch), with the rows lu_b_CELL (lu_b_violations) and wide_space_CELL (wide_space_violations, the sum of the seven spacing counts). It was tested on small hand-written layouts in tests/cases/layout_rules with known counts (N+ areas 15 and 30 um from a tie, gaps of half the rule and just above it, narrow lines, unequal cases in both orders), and on missing, garbled and truncated files, which it refuses.

| Cell | lu_b_violations | wide_space_violations |
|---|---|---|
| preamp_stage1 | 0 | 0 |
| preamp_stage2 | 0 | 0 |
| preamp_stage3 | 0 | 0 |
| preamp_stage4 | 0 | 0 |
| comparator | 0 | 0 |
| bias | 0 | 0 |
| output_driver | 0 | 0 |
| divider | 0 | 0 |
| watch | 0 | 0 |

The counts are from the same run as the results above. Every separate spacing count of the script was 0 as well.

## Top cell

![polder_watch](layout/polder_watch.png)

layout/top.py builds the top cell polder_watch in KLayout from the leaves' GDS files, places them by hand and wires them by a list of routes, one per net, in the script. There is no router: each route is a list of pins and corner points, and its horizontal runs are drawn on Metal4 and its vertical runs on Metal5 with a via stack at every turn. A pin of a leaf is the point of its port label, where the leaf has its port's Metal3 strap (or the layer of the label in the divider and the watch), and the route climbs to Metal4 or Metal5 there. vss runs on TopMetal1 and vdd on TopMetal2. `make gds` copies the cell to build/polder_watch.gds and `make lef` writes build/polder_watch.lef with Magic's `lef write -hide`.

### Floorplan

The cell is 424.76 by 247.25 um (105,020 um2):

| Part | Cells, left to right |
|---|---|
| lower band | divider (mirrored top to bottom), stage 1 with the output driver above it, stage 2 (mirrored), bias cell |
| above the lower band's right end | stage 4 over stage 2 and stage 3 over the bias cell, both mirrored |
| upper band | watch (turned a quarter, its MOS rows on the right), comparator (mirrored) |

The chain folds back, so the divider's tap and ref reach stage 1 and its hyst and hystb reach the driver over a few microns. Stage 2, stage 3, stage 4 and the comparator are mirrored top to bottom, which brings the inputs of each level with the outputs of the one before it, and stage 3's outputs meet stage 4's inputs on one Metal4 line. The first floorplan had stage 3 and stage 4 in the upper band and every cell upright but stages 2 and 3, and the outputs of stage 2 rose 150 um to stage 3 with 38 fF each. The whole detector's response at slow_hot was then 10.00 ns. The present floorplan gives 9.23 ns, the same on the whole extracted cell as on the leaf-by-leaf sign-off with the wire loads below.

- tap and ref leave the divider on Metal4, turn up side by side in the 6 um channel between the divider and stage 1 and enter stage 1 over its inputs. A vss U on Metal4 and Metal5 surrounds the pair, and its top run at 66 um lies between the pair and the driver's reset, hyst and hystb.
- vbp and vbn rise from the bias cell to two Metal4 lines at 116 and 117.2 um, and drop to each stage and the comparator. Stage 2 takes both at its lower edge.
- The area is 105,020 um2 against about 55,000 um2 in the plan. The leaves alone are 78,240 um2, and the rest is the channels and the empty corner above stage 3 and stage 4 (about 120 by 95 um).

### Supplies and pins

vss is a TopMetal1 strap along the lower edge, one through the channel under stage 4 and stage 3, one along the top of the watch and the comparator, and a 3 um strip down the right edge that joins them and is the vss pin. vdd is a TopMetal2 strap through the channel at 110 to 113 um, which is the vdd pin at the right edge, with a 3 um branch to each leaf's vdd. No strap runs over the divider's capacitor array, whose top plates are tap, h and ref. Every other port is a Metal4 or Metal5 wire to the cell's edge, labelled there. The pins are listed in the README.

### Clearance

The script checks its own metal before it writes the cell: every shape of a net on Metal2 to TopMetal2 must keep the layer's spacing from the shapes of every other net of the top cell and from every leaf shape that does not touch that net's own pad at a pin. It stops with a list of the places otherwise. tests/test_top.py runs the check on small cases (two nets just closer than the space and at the space, a leaf shape of another net on either side, a leaf shape under the net's own pad).

### Checks

signoff/ip.toml lists the top cell alone, so its flattened layout is extracted whole, and judges it against build/netlist/polder_watch.spice, which scripts/ip_netlist.py writes from the levels of spice/ without their wire loads and the nine leaf netlists. Its row ip_response_fast runs benches/ip_response.sp, the step of response_fast on the extracted top cell with no SPICE of the levels above. The layout fault tests/faults/top_vbn_via_missing.patch leaves out the via that joins stage 2's vbn drop to the vbn line.

`signoff run signoff/ip.toml` in the clean-clone CI at commit 6335d4c ended with SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | 0 errors |
| LVS | match |
| LEF | pins on their own metal, every other shape under an obstruction |
| own rule counts | lu_b 0, wide_space 0 |
| layout fault top_vbn_via_missing | caught by lvs |

| Row (limit) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| ip_response_fast, whole extracted detector (at most 10 ns) | 7.89 | 7.24 | 9.23 | 8.89 |

### Wiring loads

scripts/wire_loads.py takes the extracted top cell's capacitance on each net between blocks and subtracts what the extracted leaves hold on their ports of that net. The difference is the wiring of the top cell, and the estimated wire loads of spice/polder_watch.spice, spice/core.spice and spice/preamp.spice are set to it, so the leaf-by-leaf sign-off simulates the same wiring as the drawn top. The figures are from `signoff run signoff/ip.toml --only pex` at d9b8bc0 with signoff/core.toml's leaf netlists.

| Net | Estimate before (fF) | Top cell wiring (fF) |
|---|---|---|
| tap, ref | 5, 5 | 10.6, 8.9 |
| stage1p, stage1n | 3, 3 | 4.0, 7.2 |
| stage2p, stage2n | 3, 3 | 8.2, 10.9 |
| stage3p, stage3n | 3, 3 | 5.6, 3.3 |
| prep, pren | 4, 4 | 9.4, 7.7 |
| decision | 3 | 12.0 |
| hyst, hystb | 8, 8 | 7.2, 6.3 |
| reset | 10 | 16.4 |
| vref, iref, fast | 10, 10, 10 | 22.9, 31.9, 1.6 |
| watch_ok | 10 | 15.2 |
| vbp, vbn | 20, 10 | 41.4, 51.5 |
