# polder-watch

polder-watch is a brown-out detector hard IP for IHP SG13G2. It watches the 1.2 V digital rail of a radio transceiver from the always-on 3.3 V supply and asserts reset when the rail falls through 1.08 V. It is built from sg13_hv devices only, so it keeps working while the rail collapses. The fast pin selects a 10 ns fast mode for transmit bursts or a micropower mode under 4 uA for sleep.

A compensated rhigh divider scales the rail onto a tap. Four limiting preamplifier stages, each with a gain near sqrt(e), compare the tap with the 0.80 V reference, a continuous-time comparator with a swing clamp and a cascoded current-source output squares the decision, and an inverter chain drives reset. The comparator holds reset asserted during power-up until its first stage has headroom. Reset also shorts the bottom segment of the divider together with its capacitor, which sets 20 mV of hysteresis within nanoseconds, and switches a small load onto the tap that stands in for stage 1's bootstrapped gate while the rail rises. The reference passes through a filter with the tap's own source impedance, so that stage 1 kicks both inputs alike when the tail currents change. A reference watch holds reset asserted while the vref pin is below 0.19 vdd, and after the reference arrives or returns until a slow copy of the reference filter has caught up with it. It does this through a permit in the comparator's power-up hold, so a missing, late or lost reference can no longer make a low rail read healthy. A reference that sags slowly is not seen until it crosses 0.19 vdd (datasheet). Every leaf is drawn by a short script in Magic and passes DRC and LVS. The leaves are placed and wired by hand in one top cell, polder_watch, which passes DRC, LVS and its LEF check and meets the 10 ns response on its own extraction at every corner. The whole-detector sign-off simulates the divider, bias cell, preamplifier stages, comparator and output driver from their extracted layouts, with the top cell's wiring between them as wire loads, and the reference watch from its schematic to keep the CI within its budget. With the extracted watch the same sign-off passed every row at commit df314b4, and the top cell's sign-off simulates it extracted (signoff/pending).

```
 rail ──┬─[Rt 21u]──┬─[Rb 56u]──┬─[Rh 4u]──┬── vss      fast ──► bias ◄── iref (1 uA)
        └──[Ct]─────┼──[Cb]─────┼──[Ch]────┤                       │ vbp (tails), vbn (bleeds)
                   tap          h──switch──┘◄─ hyst ◄─┐             ▼
                    └──► preamp: 4 stages ──► comparator ──► output driver ──► reset
 vref ─┬─[16 units, 2.1 pF]── ref ──►             ▲ watch_ok └──► hyst, hystb (release kick)
       └──► reference watch ──────────────────────┘
```

## Results

The first figures column comes from `signoff run signoff/polder_watch.toml` in the clean-clone CI at commit 6335d4c, which ended with SIGNOFF PASS, at the corners typical, slow_cold, slow_hot and fast_hot. In that run the divider, bias cell, preamplifier stages, comparator and output driver are their extracted layouts (Magic, capacitance only), the wiring between them is the drawn top cell's (spice/), and the reference watch is its schematic (signoff/pending). The second column is the previous CI at commit d6d742c, with the same leaves extracted and the estimated wire loads of before the top cell. The schematic column is `signoff sim` of the same benches with `--schematic` (the watch-level decks at d6d742c, the others at 18c4ca8), every leaf a schematic, with the estimated wire loads of that time. The whole extracted top cell's response is in signoff/ip.toml (below). The drawn cells' own rows are in signoff/core.toml and the layout notes. The model rows compare the Python model (doc/model.md) with the whole detector's DC sweeps at each corner. The datasheet is [doc/datasheet.md](doc/datasheet.md).

| Row | Limit | Leaves extracted, top cell wiring | Leaves extracted, estimated wiring (previous run) | Schematic | Status |
|---|---|---|---|---|---|
| falling_fast, falling_micro | 1.065 to 1.095 V | 1.0799 to 1.0801 V | 1.0799 to 1.0801 V | 1.0799 to 1.0801 V | met |
| falling_fast_mismatch, falling_micro_mismatch | mean ±3 sigma within 1.065 to 1.095 V, 30 samples | 1.0692 to 1.0920 V | 1.0697 to 1.0899 V | 1.0720 to 1.0897 V | met |
| hysteresis_fast, hysteresis_micro | 12 to 28 mV | 19.8 to 20.0 mV | 19.8 to 20.0 mV | 19.8 to 20.0 mV | met |
| response_fast | at most 10 ns | 7.25 to 9.23 ns, worst at slow_hot | 6.99 to 8.92 ns, worst at slow_hot | 6.52 to 8.40 ns | met |
| response_fast_stretch | at most 5 ns | 9.23 ns | 8.92 ns | 8.40 ns | stretch, missed |
| response_micro | at most 1000 ns | 150 to 192 ns | 146 to 187 ns | 124 to 171 ns | met |
| current_fast | at most 200 uA, typical | 193.0 uA | 193.0 uA | 193.0 uA | met |
| current_micro | at most 4 uA, typical | 3.58 uA | 3.58 uA | 3.56 uA | met |
| divider_current | at most 0.3 uA | 0.102 to 0.237 uA | 0.102 to 0.237 uA | 0.102 to 0.237 uA | met |
| ripple_shift | under 10 mV | 0.04 to 0.21 mV | 0.05 to 0.23 mV | 0.08 to 0.12 mV | met |
| ripple_hold | reset peak at most 1.65 V | 1.7 to 2.4 mV | 1.7 to 2.4 mV | 1.5 to 2.1 mV | met |
| function_typical, function | 0 errors | 0 at every corner | 0 at every corner | 0 at every corner | met |
| model_fast, model_micro | within 3 mV | 0.03 to 0.09 mV, 0.001 to 0.06 mV | 0.03 to 0.09 mV, 0.001 to 0.06 mV | 0.03 to 0.09 mV, 0.002 to 0.06 mV | met |

Rows of our own, in the same runs:

| Row | Limit | Leaves extracted, top cell wiring | Leaves extracted, estimated wiring (previous run) | Schematic | Status |
|---|---|---|---|---|---|
| mode_toggle_hold | reset at most 1.65 V while fast toggles at 5 MHz, rail at 1.12 V | under 1 uV | under 1 uV | under 1 uV | met |
| power_up_fast, power_up_micro | reset low for 0 ns while vdd ramps from 1.8 V with the rail at 1.075 V | 0 ns | 0 ns | 0 ns | met |
| rising_release | release at least 12 mV above the falling threshold, rail from 0 to 1.32 V in 20 us | 20.9 to 28.0 mV | 27.7 to 30.1 mV | 20.5 to 26.9 mV | met |
| dip_hold | reset low for 0 ns at 1.090 V after a 200 ns dip to 1.075 V from a rail at 1.32 V | 0 ns | 0 ns | 0 ns | met |
| power_up_healthy_micro | reset low for 0 ns between its first assertion and its release, vdd from 0 V in 20 us, rail at 1.2 V, micropower mode | 0 ns | 0 ns | 0 ns | met |
| fast_setup | response at most 10 ns to a step 2 us after the fast pin rises | 7.49 to 9.64 ns | 7.25 to 9.34 ns | 6.74 to 8.81 ns | met |
| collapse_fast_slow, collapse_fast_quick, collapse_micro_slow, collapse_micro_quick | reset low for 0 ns after its trip while the rail falls to 0 V in 1 us or 10 ns and stays there | 0 ns | 0 ns | 0 ns | met |
| iref_open_fast, iref_open_micro | reset low for 0 ns above 1.8 V of vdd with iref open | 0 ns | 0 ns | 0 ns | met |
| model_delay | model within 10% of response_fast, typical | 1.8% | 5.08% | 3.8% | met |
| ref_lost_fast, ref_lost_micro, ref_lost_quick_fast, ref_lost_quick_micro | reset low for 0 ns once vdd is above 1.8 V, with vref at 0 V through a 20 us or 1 us vdd ramp and a rail dip to 1.03 V, printed only once reset releases after vref steps to 0.80 V | 0 ns | 0 ns | 0 ns | met |
| ref_watch_level, ref_watch_level_micro | vref level at which reset asserts, DC sweep down from 0.75 V, rail 1.2 V: mean ±3 sigma within 0.50 to 0.72 V, 30 samples | 0.5518 to 0.6849 V | 0.5510 to 0.6849 V | 0.5527 to 0.6848 V, fast mode; micropower mode not measured (below) | met |
| ref_watch_level_nominal, ref_watch_level_micro_nominal | the same without mismatch, 0.50 to 0.72 V | 0.5635 to 0.6755 V fast mode, 0.5555 to 0.6755 V micropower mode | 0.5635 to 0.6755 V | 0.5635 to 0.6755 V, fast mode | met |
| ref_late | reset low for 0 ns, rail at 1.05 V, vref arriving late as a step or a 100 us ramp, both modes | 0 ns | 0 ns | 0 ns | met |
| ref_drop | reset low for 0 ns after a trip at 1.075 V while vref falls to 0 V in 10 ns, both modes | 0 ns | 0 ns | 0 ns | met |

`signoff run signoff/core.toml` ends with SIGNOFF OPEN on the nine drawn cells: zero DRC errors, an LVS match on each, zero counts of our own LU.b and wide-line spacing script on each, the layout fault caught, and one row on each cell alone (layout notes), all met but core_delay. With the top cell's wiring between the stages as the core's wire loads, core_delay is 6.74 to 8.58 ns against its own budget of 8.5 ns, and it stands in signoff/pending.

`signoff run signoff/ip.toml` ends with SIGNOFF PASS on the drawn top cell: zero DRC errors, an LVS match against the whole hierarchy, the LEF check, zero counts of our own rule script, the layout fault caught, and the response to the specification's step on the whole extracted detector, 7.24 to 9.23 ns with the worst at slow_hot, against 10 ns.

- In the CI run the sign-off printed notes of ngspice's transient fallback for the watch-level decks and for one threshold_micro sweep. The micropower watch level without mismatch read 0.5555 V at slow_cold against 0.5635 V in fast mode, as fallback solutions read low before. A rerun of the watch-level sweeps on an earlier netlist found 12 of 248 that fell back and 9 that read 9.5 to 16.5 mV low, 7 of them after source stepping, which prints no note. A ramp of the reference in 2 mV steps reached every level on that netlist but stopped 19 of 240 runs with a timestep too small on the final one, so the decks are DC sweeps and the item stands in signoff/pending (design failure notes, watch-level-sweep). The rows are met.
- The function bench prints the largest gate voltage, for the record: 3.64 V at fast_hot, 0.34 V above the PDK's 3.3 V gate rating (design review R10).
- With the divider, bias cell and output driver drawn, response_fast grew by 0.24 ns at slow_hot (8.68 to 8.92 ns), and with the top cell's wiring to 9.23 ns, the same as on the whole extracted top cell (9.23 ns, signoff/ip.toml).
- Below the bias start-up no circuit can drive reset. The power_up bench prints the highest vdd at which reset was still low with the rail low (the earlier runs gave 1.16 to 1.44 V in fast mode and 0.52 to 1.30 V in micropower mode).
- The mismatch band differs between the runs mostly by the draw, because each netlist gives the fixed seeds to other devices. On one earlier netlist with the watch extracted the same seeds gave 1.0644 V at the low end, below the row; other seeds give a sigma of 3.7 to 4.2 mV on any netlist (margin notes), so the margin of these rows is about 2 mV. This draw shows 3.0 mV at the high end.

Planted faults, each a patch that the faults check applies to a copy (tests/faults). The circuit faults patch a leaf's schematic and are built with `make leaves`, so the drawn leaf is drawn again from the patched schematic before the rows run.

| Fault | Slip | Caught by |
|---|---|---|
| pair_well_on_vdd (signoff/core.toml) | a preamplifier pair's well tied to vdd instead of its common source | lvs |
| top_vbn_via_missing (signoff/ip.toml) | the via that joins stage 2's vbn drop to the vbn line in the top cell left out | lvs |
| divider_tap_one_unit_low | the tap taken one unit low in the string (22 units above, 59 below) | falling_fast, 1.0983 V at typical; the model's falling threshold moves with it |
| fast_leg_always_on | the gate of the bias cell's fast-mode leg wired to iref instead of fast_gate | current_micro, 196.2 uA at typical |

signoff/pending holds one row that a check fails under: core_delay in signoff/core.toml, the preamplifier and comparator's own budget of 8.5 ns, is 8.58 ns at slow_hot with the drawn top cell's wiring between the stages, after three recorded attempts at shorter routes (design failure notes, core-delay-top-wiring). The whole detector meets the 10 ns response at 9.23 ns on the leaf-by-leaf sign-off and on the whole extracted top cell. Every binding row of the specification is met, and the stretch row response_fast_stretch (5 ns) is printed as missed, which gates nothing. The watch's limits that no row holds (a reference rising over 300 us or more, a reference falling slowly, and a hot power-up at 3.6 V with worst-case passives) are in the datasheet and the design review (W5, W6, W9).

## Integration

The IP is one drawn cell, polder_watch, 424.76 by 247.25 um (105,020 um2), with its origin at the lower left corner. `make gds` writes build/polder_watch.gds and `make lef` its abstract build/polder_watch.lef, in which every port is a pin on its own metal and all other metal is an obstruction. The symbol xschem/polder_watch.sym netlists as `X... vdd vss rail vref iref fast reset polder_watch`, the port order of the subcircuit in spice/polder_watch.spice. xschem/testbench/polder_watch_tb.sch places it with the sources below, and `make tb` runs it in ngspice on the schematic hierarchy (7.18 ns from the rail crossing 1.08 V to reset at half vdd, typical).

Pins, in the LEF's coordinates, whose ORIGIN of 1.5 1.25 puts the cell's lower left corner at (-1.5, -1.25):

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| vdd | right | TopMetal2 | y 110.0 to 113.0 |
| vss | right | TopMetal1 | x 420.26 to 423.26, the whole right edge |
| rail | bottom | Metal4 | x 100.22 |
| fast | bottom | Metal5 | x 357.16 |
| vref | left | Metal4 | y 32.40 |
| reset | left | Metal4 | y 108.50 |
| iref | top | Metal5 | x 196.94 |

- vdd and vss are straps on TopMetal2 and TopMetal1 across the cell (layout notes). Connect them at the right edge with a strap of at least 3 um. The detector draws 193 uA in fast mode at typical (current_fast).
- vref must come from the reference through its source impedance (the benches use 0.80 V through 1 kOhm). The reference filter is inside the cell.
- iref is a current of 1 uA into the pin, which is the bias cell's NMOS diode and the watch's mirror gates.
- fast must be raised at least 2 us before the first droop that fast mode must catch (Ports).
- The reference must be present before reset can release, and a reference that arrives late or returns after an outage holds reset until the watch's slow copy has caught up (Ports).
- reset drives 50 fF at the rated 10 ns. A larger load adds the driver's delay into it.
- rail is the watched rail, taken from the point whose brown-out matters, with a route of its own to the pin, because a route beside a switching line couples into the tap.
- Keep other routing off the cell. The divider's capacitor array (x 0 to 196.1, y 0 to 103.4 in the same coordinates) holds the tap, h and ref plates on TopMetal1, and any metal over it adds to the ratio of Ct and Cb. The cell uses every metal up to TopMetal2 elsewhere.
- A simulation of the IP needs the solver options of the next section.

## Simulating the IP

Every bench of both configurations runs with one set of ngspice options, and a simulation of the IP in a larger netlist needs the same set:

```
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-11 rshunt=1e12 noopiter
```

Without the 1 TOhm shunt from every node, operating points at ss and -40 C can fail, with iref open for example, and ngspice then falls back to a transient start that leaves the comparator and the watch in whatever state their leakage favours. The shunt moves the falling threshold by about +0.2 mV and the watch level by about -2 mV. doc/solver.md lists the nodes that only leakage holds at cold.

## Running

```
make signoff    # builds the netlists and the layout, then signoff run on each configuration in signoff/
make test       # the tests of our own bench measurements, the model, the plot script, the layout rule script and the array placement, in parallel
make layout     # draws every leaf in Magic and the top cell in KLayout into build/layout (make layout-png renders doc/layout)
make gds        # the top cell as build/polder_watch.gds
make lef        # its abstract, build/polder_watch.lef
make tb         # the symbol's testbench in ngspice, schematic hierarchy, typical
make crossings  # every block testbench and the integration decks at the crossings of the ranges, into build/crossings
make records    # model records at every corner and over temperature, into build/records (model/records.py, model/records.toml)
make plots      # the datasheet curves into doc/datasheet (scripts/datasheet_plots.py)
```

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Magic, KLayout, make, python3 with pytest and pytest-xdist, the klayout module and matplotlib (for `make plots` and its tests), and the IHP SG13G2 PDK under PDK_ROOT. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make blocks CORNER=slow_hot` runs the block testbenches under benches/blocks, which are not gated. `.ci/run` is the CI job. It prints its wall and CPU time at the end, against 30 minutes on 8 cores and 150 minutes of CPU; a run in a clean clone with an empty HOME took 1357 s and 159 minutes of CPU at commit 6335d4c on 8 cores, over the CPU budget by 9.5 minutes, against 1164 s and 132 minutes at 143e53a before the top cell, its configuration and its wiring loads.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | always-on detector supply |
| vss | ground | 0 V | ground of the detector and of the watched rail |
| rail | input | 0 to 1.32 V | watched rail |
| vref | input | 0.80 V through 1 kOhm | reference, watched: reset is held while it is missing, low or moving |
| iref | input | 1 uA into the pin | bias reference current |
| fast | input | vdd CMOS | high for fast mode, low for micropower mode |
| reset | output | vdd CMOS, 50 fF | high while the rail is below threshold |

The fast pin must be raised at least 2 us before the first droop that fast mode must catch, so that the tails and bleeds settle. The function bench checks a dip to 1.063 V 2 us after fast rises. After a change to micropower mode the bias takes up to about 6.5 us to settle.

The reference must be present and settled before reset can release. When vref arrives after vdd, or returns after an outage of any length, reset is held until the watch's slow copy has caught up with it. With the watch as its schematic this takes 29 to 90 us after the reference settles (datasheet). The drawn watch releases later, and at slow_cold in micropower mode it still holds reset 100 us after the reference settles, so no release time is given for the drawn cell. A vdd power-up with the reference already present is not delayed, except at ff, 3.6 V and 105 C with worst-case passives, where the watch can hold reset for about 55 us more (datasheet).

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells (divider, bias, preamp_stage1 to 4, comparator, output_driver, watch); divider.py and preamp_stages.py write their regular schematics; the symbol of the whole detector (polder_watch.sym) and its testbench (testbench/polder_watch_tb.sch) |
| spice | preamp, core and polder_watch, hand-written |
| benches | the sign-off benches, plain ngspice decks; benches/blocks holds the block testbenches and benches/model the model's block runs |
| model | the Python model (detector.py), its parameter extraction (extract.py), the model bench (bench.py), the records (records.py) and the configuration of the benches that only the records read (records.toml) |
| layout | core.py draws the MOS cells in Magic, arrays.py the resistor and capacitor arrays and the divider, watch.py the reference watch, top.py the top cell and its LEF; png.py renders their pictures |
| scripts | the block testbench runner, the crossings run and its configuration, our own layout rule counts, the transistor runs for the datasheet and its plots, the top cell's LVS netlist (ip_netlist.py) and its wiring loads (wire_loads.py) |
| signoff | the configurations of the detector (polder_watch.toml), of the drawn cells (core.toml) and of the drawn top cell (ip.toml), our copies of the locked limits, and the pending list |
| tests | tests of the bench measurements on ideal stand-in cells (the whole detector's and the drawn cells' own), of the model and the plot script on known answers and garbled inputs, of the rule script on small layouts, of the array placement, of the top cell's clearance check and wiring loads, and of the symbol's pin order, with their cases in tests/cases and the planted faults in tests/faults |
| doc | the datasheet (datasheet.md) and its curves (doc/datasheet), block notes (the watch in watch.md), the model notes, layout notes with pictures, margin, crossings and solver notes, the design review table and notes on design failures |
