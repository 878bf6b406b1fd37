# Margin

The first cut met every row on the schematic but left almost nothing for extraction: response_fast 9.71 ns at slow_hot against 10 ns, current_fast 198.6 uA against 200 uA, and a mismatch bound of 1.0659 V against 1.065 V. We measured where the time, the current and the offset go, block by block, and spent where the tables pointed. The aims for this round were a worst response_fast of 8.5 ns, current_fast of 195 uA and a mismatch band inside 1.068 to 1.092 V. They are targets of our own and not rows.

## Delay

benches/response_split.sp runs the response_fast step and times every block from the rail crossing 1.08 V. Each differential signal is timed where it crosses zero, and the comparator output and reset where they pass vdd/2. The figures are for slow_hot, the worst corner, in fast mode, from `signoff sim model/records.toml response_split --corner slow_hot` (with `--schematic` for the schematic columns). The first cut was run from a checkout of its own commit with the same testbench.

| Part | First cut, schematic (ns) | Now, schematic (ns) | Now, extracted core (ns) |
|---|---|---|---|
| divider, tap crossing ref | -0.04 | -0.04 | -0.05 |
| stage 1 | 1.36 | 1.33 | 1.22 |
| stage 2 | 1.39 | 1.34 | 1.22 |
| stage 3 | 1.20 | 1.15 | 1.07 |
| stage 4 | 1.15 | 1.08 | 0.99 |
| comparator | 3.90 | 3.01 | 3.65 |
| output driver | 0.75 | 0.55 | 0.58 |
| total | 9.71 | 8.42 | 8.68 |

- The comparator was the largest part. Its losing load node was pulled to about 5 mV in the hold and had to be recharged before the output stage moved, and its decision node slewed with a few microamperes against a decaying mirror current. The comparator notes describe the new cell.
- The first cut's stage figures include the estimated wire loads inside the cells, which the drawn cells no longer carry in their schematics.
- The stages are faster extracted than on the schematic, because the schematic takes junction areas from the kit's defaults for unshared diffusion while the layout shares diffusion between fingers. The comparator is 0.64 ns slower extracted, almost all of it on the decision node, which carries 8 fF of wiring at about 0.1 ns per fF.
- The first inverter of the output driver got a 1 um NMOS instead of 0.5 um, which took 0.19 ns off the driver on the extracted core.

The schematic meets the 8.5 ns aim (8.42 ns). The extracted core does not (8.68 ns), and it meets the 10 ns row with 1.32 ns of margin.

## Current

benches/current_split.sp gives each block its own supply with the rail at 1.2 V and reset low, in each mode. Typical corner, `signoff sim model/records.toml current_split --corner typical`, the first cut again from its own checkout. The divider draws from the rail and is counted in the rows.

| Block | First cut, fast (uA) | Now, fast (uA) | First cut, micropower (uA) | Now, micropower (uA) |
|---|---|---|---|---|
| bias | 8.26 | 8.28 | 0.135 | 0.135 |
| preamplifier | 157.0 | 157.3 | 2.58 | 2.58 |
| comparator | 33.2 | 27.0 | 0.70 | 0.455 |
| output driver | 0.00 | 0.00 | 0.00 | 0.00 |
| divider | 0.148 | 0.148 | 0.148 | 0.148 |
| total (current_fast, current_micro) | 198.6 | 192.8 | 3.56 | 3.32 |

The comparator's idle state no longer carries the mirror's 13 uA. The clamp's replica and the ready branch add 6 uA of their own. The total meets the 195 uA aim with 2.2 uA to spare, and the same testbench gives 190.8 to 194.4 uA over the four corners, divider included.

The reference watch, added after this table, draws 0.239 uA in either mode at typical (current_split on the schematics, watch_fast_ua and watch_micro_ua). With it, current_fast and current_micro, divider included, are 193.0 uA and 3.56 uA at typical in the sign-off run of the extracted core, 7.0 uA and 0.44 uA under their limits.

## Offset

The shares are estimates from the device areas with A_VT of 4.5 mV um (PMOS) and 7 mV um (NMOS), referred to the tap through the simulated gains and to the rail by 81/60, as in the block notes. The divider figure is a 30-sample mismatch run of the divider alone at fast_hot from the divider work. The comparator figure comes from its testbench (offset_sigma_fast_mv at typical).

| Block | sigma at the rail (mV) |
|---|---|
| divider ratio | 1.02 |
| stage 1 | 2.28 |
| stage 2 | 2.05 |
| stage 3 | 1.55 |
| stage 4 | 1.16 |
| comparator | 1.24 |
| sum in quadrature | 3.97 |

The whole detector's mismatch rows (30 fixed-seed samples a corner) give a sigma of 3.0 to 3.2 mV on the extracted core and 4.1 to 4.3 mV on the schematic, against 4.55 mV for the first cut on the schematic. The band of mean ±3 sigma is 1.0711 to 1.0904 V on the extracted core, inside the 1.068 to 1.092 V aim, and 1.0673 to 1.0930 V on the schematic, just outside it. Both meet the rows. The extracted netlists hold more device instances than the schematics, so we expect the same seed to give other numbers to each device, and two more seeds support that reading. Two more seeds at fast_hot in fast mode (`signoff sim ... threshold_fast --corner fast_hot --samples 30 --seed 2`, and 3) gave 4.11 and 3.68 mV on the schematic and 3.75 and 4.16 mV on the extracted core. The spread is therefore about 3.7 to 4.2 mV whichever netlist is used, close to the estimate above, and the aim is met by the sign-off draw but not with margin over other draws. We have not run the mismatch of each block apart, so the measured spread is not split by block.

Widening the divider's units to four times their area would have taken its share from 1.02 to 0.49 mV, about 0.4 mV on the 3 sigma bound, and would have tripled the string's substrate capacitance. It was not done.
