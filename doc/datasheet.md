# polder-watch brown-out detector

polder-watch is a brown-out detector hard IP for IHP SG13G2, built from sg13_hv devices only. It watches a 1.2 V rail from an always-on 3.0 to 3.6 V supply and asserts reset while the rail is below 1.080 V. Reset is released when the rail rises above 1.100 V, so the detector has 20 mV of hysteresis. The fast pin selects a fast mode with a response under 10 ns for transmit bursts, or a micropower mode under 4 uA for sleep. Reset is a CMOS output on the detector supply, high while the rail is low. A reference watch holds reset asserted while the reference is missing, low or still rising.

## Block diagram

```
 rail ──┬─[Rt 21u]──┬─[Rb 56u]──┬─[Rh 4u]──┬── vss      fast ──► bias ◄── iref (1 uA)
        └──[Ct]─────┼──[Cb]─────┼──[Ch]────┤                       │ vbp (tails), vbn (bleeds)
                   tap          h──switch──┘◄─ hyst ◄─┐             ▼
                    └──► preamp: 4 stages ──► comparator ──► output driver ──► reset
 vref ─┬─[16 units, 2.1 pF]── ref ──►             ▲ watch_ok └──► hyst, hystb (release kick)
       └──► reference watch ──────────────────────┘
```

A compensated divider of 81 rhigh units scales the rail onto the tap. Four limiting preamplifier stages with a gain of about 1.65 each compare the tap with the reference, and a continuous-time comparator and an inverter chain drive reset. While reset is high a switch shorts the bottom 4 units of the string, which moves the threshold up by 20 mV. The bias cell mirrors iref into the tail and bleed currents of every stage, and the fast pin scales them all by 60. The reference watch compares the vref pin with 0.19 vdd and with a slow copy of the reference filter, and while either check fails it withholds the comparator's permit, so the comparator's power-up hold keeps reset asserted. Every leaf is drawn in Magic, and the leaves are placed and wired in one drawn top cell, polder_watch (layout notes).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | always-on detector supply |
| vss | ground | 0 V | ground of the detector and of the watched rail |
| rail | input | 0 to 1.32 V | watched rail, loaded by the divider (8.1 MOhm) |
| vref | input | 0.80 V | reference, driven through 1 kOhm in every testbench, watched by the reference watch |
| iref | input | 1 uA | bias current into the pin, sunk by an NMOS diode at about 0.8 V |
| fast | input | CMOS on vdd | high for fast mode, low for micropower mode |
| reset | output | CMOS on vdd | high while the rail is below threshold, drives 50 fF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Watched rail | 0 | 1.2 | 1.32 | V |
| Reference vref | | 0.80 | | V |
| Bias current iref | | 1.0 | | uA |
| Load on reset | | | 50 | fF |
| Fast pin setup before a droop | 2 | | | us |

The fast pin must rise at least 2 us before the first droop that fast mode has to catch, so that the tails and bleeds have settled. Reset is valid once vdd is above 1.8 V. Below that it is not a power-on reset of vdd (see the special cases). When vref arrives after vdd, or returns after an outage of any length, reset stays asserted until the watch's slow copy has caught up. With the watch as its schematic and the other blocks extracted this takes 29 to 90.2 us after vref settles (ref_lost testbench, sign-off). The drawn watch releases later, and at slow_cold in micropower mode it still holds reset 100 us after vref settles, so no release time is given for the drawn cell. A vdd power-up with vref already present is not delayed at the four sign-off corners. At ff, 3.6 V and 105 C with worst-case passives it can be held for about 55 us more (reference watch, below).

## Electrical characteristics

All figures are over the four sign-off corners (typical tt 3.3 V 27 C, slow_cold ss 3.0 V -40 C, slow_hot ss 3.0 V 105 C, fast_hot ff 3.6 V 105 C), with vref 0.80 V through 1 kOhm, 1 uA into iref and 50 fF on reset. Typ is the typical corner. Where mismatch applies, min and max are the mean -3 sigma and +3 sigma of 30 fixed-seed samples at each corner. The last column names the netlist and the run (see the sources below).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Falling threshold, fast mode | DC sweep from 1.13 V down | 1.0799 | 1.0799 | 1.0801 | V | extracted, sign-off |
| Falling threshold, fast mode, mismatch | 30 samples at each corner | 1.0692 | | 1.0920 | V | extracted, sign-off |
| Falling threshold, micropower mode | DC sweep from 1.13 V down | 1.0801 | 1.0801 | 1.0801 | V | extracted, sign-off |
| Falling threshold, micropower mode, mismatch | 30 samples at each corner | 1.0693 | | 1.0920 | V | extracted, sign-off |
| Rising threshold, fast mode | DC sweep from 1.06 V up | 1.0997 | 1.0999 | 1.0999 | V | extracted, sign-off |
| Rising threshold, micropower mode | DC sweep from 1.06 V up | 1.1001 | 1.1001 | 1.1001 | V | extracted, sign-off |
| Hysteresis, fast mode | rising less falling threshold | 19.8 | 20.0 | 20.0 | mV | extracted, sign-off |
| Hysteresis, micropower mode | rising less falling threshold | 20.0 | 20.0 | 20.0 | mV | extracted, sign-off |
| Threshold noise, fast mode | rms at the rail, 10 Hz to 10 GHz, estimate from .noise | 209 | 245 | 280 | uV | model, model bench |
| Threshold noise, micropower mode | rms at the rail, 10 Hz to 10 GHz, estimate from .noise | 237 | 277 | 318 | uV | model, model bench |
| Response time, fast mode | rail 1.15 V to 1.03 V, 1 ns edge, from 1.08 V to reset at vdd/2 | 7.25 | 7.84 | 9.23 | ns | extracted, sign-off |
| Response time, fast mode, whole extracted top cell | same step | 7.24 | 7.89 | 9.23 | ns | extracted top cell, ip sign-off |
| Response time, micropower mode | same step | 150 | 163 | 192 | ns | extracted, sign-off |
| Response time, fast mode, 5 mV overdrive | rail 1.15 V to 1.075 V, typical | | 11.9 | | ns | extracted, delay records |
| Response time, micropower mode, 5 mV overdrive | rail 1.15 V to 1.075 V, typical | | 250 | | ns | extracted, delay records |
| Response time, fast mode, 2 us after the fast pin rises | rail 1.2 V to 1.03 V, 1 ns edge | 7.49 | 8.17 | 9.64 | ns | extracted, sign-off |
| Release on a rising rail, above the falling threshold | rail 0 V to 1.32 V in 20 us, fast mode | 20.9 | 25.8 | 28.0 | mV | extracted, sign-off |
| Threshold shift under supply ripple | 100 mVpp at 50 MHz on vdd, vdd 3.3 V, fast mode | 0.04 | 0.11 | 0.21 | mV | extracted, sign-off |
| Reset peak under supply ripple | rail at 1.15 V, same ripple | 1.7 | 2.0 | 2.4 | mV | extracted, sign-off |
| Supply current, fast mode | vdd plus rail, rail 1.2 V, reset low | 191.0 | 193.0 | 194.8 | uA | extracted, sign-off |
| Supply current, micropower mode | vdd plus rail, rail 1.2 V, reset low | 3.45 | 3.58 | 3.83 | uA | extracted, sign-off |
| Divider current from the rail | rail 1.2 V | 0.102 | 0.148 | 0.237 | uA | extracted, sign-off |
| Largest gate voltage on any device | function sequence | 3.04 | 3.34 | 3.64 | V | extracted, sign-off |

- The specification holds the supply current at the typical corner only (200 uA and 4 uA). The other corners come from the same testbench in the same run. The reference watch draws 0.24 uA of it at typical in either mode (0.17 to 0.37 uA over the corners, watch block testbench).
- The threshold noise is an estimate from .noise, integrated over each mode's bandwidth as the model notes describe. It is two orders below the threshold window, and the specification sets no limit on it.
- The largest gate voltage follows vdd and is 0.34 V above the PDK's 3.3 V rating at 3.6 V (fast_hot). The supply range of the specification reaches 3.6 V, and the design review keeps this as R10.
- The detector is one drawn cell of 424.76 by 247.25 um, 105 022 um2 with its wiring, of which the nine leaves take 78 238 um2 (layout notes). Its pins and how to connect them are in the README's Integration section.

## Behaviour in special cases

Each case below except the bias start-up is a testbench of the whole detector, run at the four corners on the extracted core. Where a row of our own holds the case, the sign-off run gates it.

### Power-up of vdd

| Case | Fast mode | Micropower mode | Testbench, row |
|---|---|---|---|
| Rail low (1.075 V), vdd ramps up in 20 us: time with reset low once vdd is above 1.8 V | 0 ns | 0 ns | power_up, power_up_fast and power_up_micro |
| Rail low: highest vdd at which reset was still low | 1.16 to 1.44 V | 0.52 to 1.30 V | power_up |
| Rail healthy (1.2 V), vdd ramps from 0 V in 20 us: vdd at the first assertion | 0.52 to 1.33 V | 0.52 to 1.30 V | power_up_healthy |
| Rail healthy: early release before the final one | once, 146 to 373 ns, between 1.4 and 1.8 V | none | power_up_healthy, power_up_healthy_micro |
| Rail healthy: vdd at the final release | 1.40 to 1.81 V | 2.17 to 3.00 V | power_up_healthy |

- Below about 1 V of vdd nothing can drive reset, so it is low. From its first assertion the comparator's hold keeps reset asserted until the first stage has headroom, apart from the early release in fast mode.
- With the rail low, reset stays asserted from 1.8 V of vdd up at every corner in both modes.
- With the rail healthy, reset releases while vdd is still ramping, which is the right decision for that rail. In fast mode it releases once early, for up to 373 ns. The waveforms of one detector show the comparator's pull-up starting before its ready branch has turned the hold on (design review R27). That happens below 1.8 V. Reset is therefore not a power-on reset of vdd, and logic that must stay in reset while vdd ramps needs its own power-on reset of vdd.

### Fast pin setup before a burst

The fast pin rises from micropower mode a set time before a rail step from 1.2 V to 1.03 V with a 1 ns edge (fast_setup testbench).

| Setup time | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 250 ns | 12.25 ns | 10.28 ns | 15.85 ns | 15.23 ns |
| 500 ns | 8.37 ns | 7.46 ns | 10.21 ns | 9.83 ns |
| 750 ns | 7.87 ns | 7.16 ns | 9.36 ns | 9.01 ns |
| 2 us | 7.71 ns | 7.04 ns | 9.07 ns | 8.74 ns |
| fast from the start | 7.77 ns | 7.10 ns | 9.12 ns | 8.79 ns |

The required 2 us setup time is held by the row fast_setup (at most 10 ns). 750 ns is the shortest setup tried that met 10 ns at every corner, and 500 ns misses at slow_hot. After a change to micropower mode the bias takes up to about 6.5 us to settle (bias block testbench, schematic), and until then the tails and bleeds carry more than their micropower currents.

### Release on a fast rising rail

On a rail ramp from 0 V to 1.32 V in 20 us in fast mode, reset releases 17.8 to 25.6 mV above the falling threshold of a DC sweep, that is at 1.098 to 1.105 V (rising_release testbench and row, at least 12 mV). The divider's ramp load, switched onto the tap while reset is high, stands in for the stage 1 gate current that the ramp would otherwise lack (the divider notes).

### Rail collapsing to 0 V

The rail falls from 1.2 V to 0 V in 1 us or in 10 ns and stays at 0 V for several microseconds (rail_collapse testbench).

| Figure | Fast mode | Micropower mode |
|---|---|---|
| Trip after the rail crosses 1.08 V, 1 us fall | 4.6 to 9.0 ns | 144 to 180 ns |
| Trip after the rail crosses 1.08 V, 10 ns fall | 6.3 to 7.6 ns | 118 to 139 ns |
| Reset low after the trip, down to and at 0 V | 0 ns | 0 ns |
| Lowest reset after the trip | vdd | vdd |

Reset asserts and stays at the supply all the way down and at 0 V, at every corner. The rows collapse_fast_slow, collapse_fast_quick, collapse_micro_slow and collapse_micro_quick hold it.

### iref left open

With 1 GOhm from iref to vss in place of the current source, reset stays asserted at every corner in both modes, through the vdd ramp and for 1 ms of healthy rail and a dip (iref_open testbench, rows iref_open_fast and iref_open_micro). Without bias current vbn sits 27 to 96 mV above vss, so the comparator's starved output inverter cannot pull down. The detector fails safe, and the chip stays in reset until iref is present.

### Reference watch

The watch withholds the comparator's permit, and reset stays asserted, while the vref pin is below 0.19 vdd (the watch level) or a slow copy of the reference filter is more than about 54 mV below the pin. It has a fixed bias of its own, mirrored from iref, and draws 0.24 uA at typical in either mode (the watch block notes). The figures below come from the sign-off run, which simulates the watch from its schematic with the other blocks extracted. The drawn watch is slower, both to assert reset after vref falls and to release it after vref steps up.

| Figure | typical | slow_cold | slow_hot | fast_hot | Source |
|---|---|---|---|---|---|
| Watch level, DC sweep of vref down, rail 1.2 V, either mode | 0.6235 V | 0.5715 V | 0.5635 V | 0.6755 V | watch schematic, sign-off |
| Watch level, mean -3 sigma to mean +3 sigma, 30 samples, either mode | 0.610 to 0.636 V | 0.557 to 0.585 V | 0.552 to 0.575 V | 0.665 to 0.685 V | watch schematic, sign-off |
| Reset after vref falls to 0 V in 10 ns, rail healthy, fast and micropower mode | 6.08, 6.02 ns | 6.18, 6.11 ns | 7.79, 7.68 ns | 6.26, 6.20 ns | watch schematic, sign-off (ref_drop) |
| Release after vref steps from 0 V to 0.80 V, rail healthy, fast and micropower mode | 51.9, 54.4 us | 88.0, 90.2 us | 52.6, 54.9 us | 29.1, 31.9 us | watch schematic, sign-off (ref_lost) |

| Case | Fast mode | Micropower mode | Testbench, row |
|---|---|---|---|
| vref at 0 V, vdd ramps from 0 V in 20 us and the rail dips to 1.03 V: reset low once vdd is above 1.8 V | 0 ns | 0 ns | ref_lost, ref_lost_fast and ref_lost_micro |
| the same with a 1 us vdd ramp | 0 ns | 0 ns | ref_lost, ref_lost_quick_fast and ref_lost_quick_micro |
| vref starts late, as a step or a 100 us ramp, rail at 1.05 V: reset low | 0 ns | 0 ns | ref_late and its row |
| vref falls to 0 V in 10 ns after a trip at 1.075 V: reset low | 0 ns | 0 ns | ref_drop and its row |

- The watch level follows the supply (0.19 vdd), so it lies 0.57 to 0.68 V over the supply range and at least 120 mV below the reference. In the schematic a lost pin drops the permit 5 to 6 ns after it passes 0.4 V (block testbench), long before ref has moved through its filter. The drawn watch alone takes 7.6 ns at typical (design failure notes).
- The delay after a late reference is the slow copy catching up (Operating conditions), and it restarts after every outage of the pin, however short. The rows ref_watch_level and ref_watch_level_micro hold the level within 0.50 to 0.72 V at mean ±3 sigma; the nearest bounds are 0.552 V at slow_hot and 0.685 V at fast_hot. A few of the sweeps reach the trip only through ngspice's fallbacks and read low, which widens the spread (signoff/pending).
- The watch sees a rising reference only while it rises faster than about 54 mV per slow time constant, about 3 mV/us at typical and 6 mV/us at fast_hot. A 0 to 0.80 V ramp of 100 us is held at every corner. A ramp of 300 us is held at typical and slow_cold, but at slow_hot and fast_hot the permit comes 9 to 11 us before ref has passed the tap on a 1.05 V rail, and at 3.0 V and 105 C with best-case passives (crossings run) 54 us before. A ramp of 1 ms is taken for a settled reference at every corner (watch_reference block testbench, schematic, not gated).
- After a vdd power-up with the reference present the permit comes 0.50 to 0.67 us into a 1 us ramp (block testbench, schematic). At ff, 3.6 V and 105 C with worst-case passives (crossings run) the end of the ramp fires the watch's clear, and reset is held for about 55 us more. The hold is on the safe side (design failure notes).
- A falling reference is caught when the pin crosses the watch level. Until then it acts as a reference error, and the threshold follows 1.35 times vref. On a rail at 1.075 V after a trip, a fall to 0 V over 10 us leaves the permit on for 1.3 to 2.5 us while ref is below the tap, and a fall over 100 us for 15 to 28 us (same testbench). A reference that falls in 10 ns is caught before ref moves, which the row ref_drop holds.

### Largest gate voltage at 3.6 V

The function sequence prints the largest voltage across any gate. It follows vdd and is 3.63 V at fast_hot, with vdd at 3.6 V.

### Bias start-up

The bias has no start-up circuit of its own. It is a mirror of iref, so it starts whenever current flows into iref, and without iref it stays off and reset stays asserted. The bias block testbench (benches/blocks/bias_startup.sp, schematic) ramps vdd from 0 V in 20 us with 1 uA into iref.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Fast mode: vdd at which the PMOS unit current is within 2% | 2.24 V | 2.13 V | 1.92 V | 2.41 V |
| Fast mode: vdd at which the NMOS unit current is within 2% | 2.25 V | 2.16 V | 1.95 V | 2.36 V |
| Micropower mode: PMOS unit within 2%, after the ramp ends | 1.57 us | 1.09 us | 1.74 us | 2.08 us |
| Micropower mode: NMOS unit within 2%, after the ramp ends | 1.77 us | 1.25 us | 1.99 us | 2.33 us |

![Bias start-up](datasheet/bias_startup.png)

## Curves

The curves are made by `make plots JOBS=8` (scripts/datasheet_plots.py) from the records of `make records` and `make records-transistor`, run at commit b4a72e0. The transistor curves use the extracted layouts of every leaf but the reference watch, which is its schematic, as in the sign-off run.

![Transfer curve](datasheet/transfer.png)

Reset against the rail from DC sweeps down and up in 0.2 mV steps, both modes, at the four corners (transfer records).

![Delay against overdrive](datasheet/delay_overdrive.png)

Response time against the final rail level below 1.08 V, for a step from 1.15 V with a 1 ns edge. The lines are the model at each corner, the markers whole-detector runs at typical (delay records).

![Falling threshold against temperature](datasheet/threshold_temperature.png)

Falling threshold of the model from -40 to 105 C at typical process and 3.3 V, with the mean and 3 sigma of 10 mismatch samples at each temperature, and the whole detector's DC sweeps of the same runs (temperature records). The nominal model follows the transistors within 0.1 mV at every temperature. Its mismatch spread is 0.94 to 1.12 times the transistors', because its block runs draw their devices apart from the whole detector's (model notes).

![Supply current](datasheet/supply_current.png)

Supply current in each mode against temperature at typical process and 3.3 V, with the four corners (current records). The watch draws 0.17 to 0.37 uA of it in either mode over the corners (watch block testbench).

![Layout](datasheet/layout.png)

The whole detector as drawn by `make layout`: the divider and the watch's arrays on the left, the preamplifier stages, the comparator, the bias cell and the output driver on the right (layout notes).

## Model

The Python model (model/detector.py, described in the model notes) computes the thresholds from the divider ratio, the reference and the core's trip, the threshold noise from .noise, and the delay from the stage and comparator time constants. Its parameters come from block runs at the same corner, made by the model bench of the sign-off run.

| Figure | typical | slow_cold | slow_hot | fast_hot | Limit |
|---|---|---|---|---|---|
| falling threshold error, fast mode (mV) | 0.095 | 0.068 | 0.024 | 0.093 | at most 3 |
| falling threshold error, micropower mode (mV) | 0.081 | 0.081 | 0.054 | 0.077 | at most 3 |
| response time, fast mode, model against transistors | +6.0% | +5.1% | +5.7% | +5.1% | at most 10% at typical (own row) |
| response time, micropower mode, model against transistors | +0.8% | -0.8% | +2.1% | +0.1% | none |

The error rows compare the model's falling threshold with the whole detector's DC sweeps, which the model bench runs itself. The response times at corners other than typical are compared with the response_fast and response_micro figures of the same sign-off run.

## Sources of the figures

| Run | Command | Netlist |
|---|---|---|
| sign-off | `signoff run signoff/polder_watch.toml` in the clean-clone CI at commit 6335d4c, report in build/signoff/polder_watch/report.json | divider, bias cell, preamplifier stages, comparator and output driver extracted from their layouts (Magic, capacitance only), the top cell's wiring between them, reference watch as its schematic |
| ip sign-off | `signoff run signoff/ip.toml` in the same CI | the whole top cell extracted, watch included |
| model bench | bench `model` of the same sign-off run, parameters in its run folders (parameters.json) | blocks as in the sign-off run |
| transfer records, current records | `make records-transistor` (scripts/transistor_records.py) at commit b4a72e0, build/records | as in the sign-off run, but with the estimated wire loads of before the top cell |
| delay records, temperature records | `make records` (model/records.py) at commit b4a72e0, build/records | as in the sign-off run, but with the estimated wire loads of before the top cell |
| watch block | `scripts/blockbench.sh benches/blocks/watch.sp CORNER` and `benches/blocks/watch_reference.sp` | watch schematic |
| crossings run | `make crossings` or `scripts/blockbench.sh DECK CORNER` at the eight crossings (crossings notes) | block schematics |
| bias block | `scripts/blockbench.sh benches/blocks/bias_startup.sp CORNER` | bias cell schematic |

The README gives the schematic figures of the rows where they were run, from `signoff sim` of the same testbenches with `--schematic`.
