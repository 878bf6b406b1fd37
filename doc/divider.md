# Divider

The divider scales the rail onto the tap with 81 equal rhigh units of 100 kOhm (w = 0.5 um, l = 30.78 um). Rt is the top 21 units, Rb the next 56 and Rh the bottom 4. With the hysteresis switch open the tap crosses 0.80 V at a rail of 1.0800 V. While reset is high the switch shorts Rh, and the tap crosses 0.80 V at 1.1000 V, so the hysteresis is 20 mV by ratio alone.

The cell also carries the reference filter, which gives the reference the same source impedance as the tap.

## Ports

| Port | Direction | Function |
|---|---|---|
| rail | input | watched rail, top of the string |
| tap | output | scaled rail to stage 1 (inn) |
| hyst | input | switch gate, high while reset is high |
| hystb | input | inverse of hyst, drives the release kick |
| vref | input | bench reference, 0.80 V through 1 kOhm |
| ref | output | filtered reference to stage 1 (inp) |
| vss | ground | string bottom, capacitor bottom plates, switch source |

## Circuit

- Each segment has a cap_cmim across it with the same RC product, so the capacitive ratio follows the resistive one and the tap follows a 1 ns rail edge. Ct is four 0.45 pF plates (17.27 um square) and Cb one 0.33 pF plate. Ch is ten 0.45 pF plates. The stage 1 gates (about 270 fF), the wire and the string's own capacitance count on the tap side, which is why Cb is smaller than 21/56 of Ct.
- Top plates face the tap and h, so the bottom-plate parasitics hang on the rail and vss.
- The switch is an hv NMOS, w = 4 um in two fingers at the rated 0.6 um length. It measures 410 to 730 ohm against Rh's 400 kOhm.
- When reset releases, hyst falls and the switch opens. hystb rises just after it and kicks h through 79 fF (CK1) and the tap through 6 fF (CK2), so both step to their open levels instead of recovering with the string's 3.8 us time constant. When reset asserts, the same capacitors pull the other way and the switch discharges Ch.
- The reference filter is 16 rhigh units in series and four cap_cmim plates of 18.7 um square to vss. Its 1.6 MOhm and 2.1 pF, with the stage 1 gate on ref, match the tap's 1.56 MOhm and about 2.4 pF. The plates were sized in the testbench until equal charge gave equal kicks. When the tails change on a mode switch or at power-up, stage 1 kicks both inputs through its gate capacitance and the kick is common mode.
- Dummy units sit at both ends of each resistor row.

## Testbench

benches/blocks/divider.sp runs several copies of the cell at once, each with 270 fF on the tap for the stage 1 gates and the rail fed through 5 ohm.

- Current and ratio thresholds at 1.2 V and 1.1 V, switch open and closed.
- The tap step error on a 1.15 V to 1.03 V step with a 1 ns edge, against the ideal 88.9 mV, at 5 ns and 100 ns after the step.
- Release at 1.100 V: hyst falls at 20 ns and hystb rises 1 ns later, each through 300 ohm. The tap is compared with a copy whose switch was always open, with and without the kick capacitors connected.
- Assertion at 1.090 V, the reverse sequence.
- Kick match: a vdd step through 10 fF into both the tap and ref of one copy, printing the tap's kick and the difference of the two kicks.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/divider.sp CORNER`, run folders build/blocks/divider/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| divider_ua at 1.2 V | 0.148 | 0.102 | 0.142 | 0.237 |
| falling threshold by ratio (V) | 1.0800 | 1.0800 | 1.0800 | 1.0800 |
| rising threshold by ratio (V) | 1.1000 | 1.1000 | 1.1000 | 1.1000 |
| switch on-resistance (ohm) | 484 | 410 | 726 | 560 |
| switch leakage, open (pA) | 0.02 | 0.00 | 1.9 | 17 |
| tap step error at 5 ns (mV) | 0.67 | 1.86 | 1.71 | -0.85 |
| tap step error at 100 ns (mV) | -1.24 | 0.07 | -0.09 | -2.78 |
| release error at 5 ns (mV) | 0.63 | -0.57 | -0.58 | 1.73 |
| release error at 1 us (mV) | -0.31 | -1.25 | -1.17 | 0.38 |
| assertion error at 5 ns (mV) | -1.59 | -0.85 | -0.80 | -2.26 |
| assertion error at 1 us (mV) | -0.16 | 0.29 | 0.27 | -0.46 |
| tap kick (mV) | 13.7 | 11.5 | 11.5 | 16.3 |
| tap minus ref, 1 ns after the kick (mV) | -0.06 | -0.04 | -0.05 | -0.10 |
| tap minus ref, 0.9 us after the kick (mV) | -0.31 | -0.26 | -0.25 | -0.33 |

Errors are tap voltages. Multiply by 81/60 for the rail. Without the kick capacitors, the tap at typical sits 15.2 mV low 5 ns after release and still 11.9 mV low after 1 us.

## Open points

- The tap step error of -2.8 mV at 100 ns at fast_hot is the MIM corner moving Ct but not the stage 1 gates. It is inside the 3 mV that the response budget allows.
- The reference filter adds 16 units and 2.1 pF of cap_cmim that the plan did not have. Its layout must sit beside the string so that rhigh and cmim track.
