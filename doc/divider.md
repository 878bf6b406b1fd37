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

- Each segment has a cap_cmim across it with the same RC product, so the capacitive ratio follows the resistive one and the tap follows a 1 ns rail edge. Ct is four 0.45 pF plates (17.27 um square) and Cb one 0.27 pF plate (13.45 um square). Ch is ten 0.45 pF plates. The stage 1 gates (about 270 fF), the string's own capacitance and the drawn wiring count on the tap side, which is why Cb is smaller than 21/56 of Ct. The drawn divider puts about 50 fF more on the tap than its schematic, and the top cell's wiring 10.6 fF, so Cb was cut from 0.33 pF by that much once the top cell was drawn (design failure notes, dip-hold-top-wiring).
- Top plates face the tap and h, so the bottom-plate parasitics hang on the rail and vss.
- The switch is an hv NMOS, w = 4 um in two fingers at the rated 0.6 um length. It measures 410 to 730 ohm against Rh's 400 kOhm.
- When reset releases, hyst falls and the switch opens. hystb rises just after it and kicks h through 79 fF (CK1) and the tap through 6.9 fF (CK2), so both step to their open levels instead of recovering with the string's 3.8 us time constant. When reset asserts, the same capacitors pull the other way and the switch discharges Ch.
- While reset is high, a second hv NMOS (M2, w = 0.5 um, l = 0.6 um) grounds the bottom plate of CL1, a 120 fF cap_cmim (8.89 um square) whose top plate is on the tap. With reset low the plate floats, so the tap's capacitance is the same as without it.
- The reference filter is 16 rhigh units in series and four cap_cmim plates of 18.7 um square to vss. Its 1.6 MOhm and 2.1 pF, with the stage 1 gate on ref, match the tap's 1.56 MOhm and about 2.4 pF. The plates were sized in the testbench until equal charge gave equal kicks. When the tails change on a mode switch or at power-up, stage 1 kicks both inputs through its gate capacitance and the kick is common mode.
- Dummy units sit at both ends of each resistor row.

## Rising rail

While the tap is well below ref, the tap-side input of stage 1 carries the whole tail and its source follows its gate. That gate then draws little of the ramp current that Ct supplies for it, so on a rising rail the tap runs above the string's ratio. The moving common source also lifts ref through the reference filter, which works the other way but by less. Without CL1, reset released at 1.081 V at slow_cold on a ramp from 0 V to 1.32 V in 20 us, only 1.3 mV above the falling threshold.

CL1 stands in for the missing gate load. It is switched in only while reset is high, because that is the one state in which the tap approaches ref from below, so steps, falling ramps and the falling threshold see the divider as before. The ramp error is the missing current times the string's resistance and does not shrink with a larger capacitive ratio, so scaling Ct, Cb and Ch up would help only once the string time constant exceeds the ramp.

- CL1 is sized so that at slow_cold, the worst corner, the release on the ramp lands on the static rising threshold. The other corners then release a few millivolts late on that ramp, which is the safe side.
- M2 is narrow because its channel charge pulls the tap down when it opens at release. CK2 grew from 6.3 fF to 6.9 fF to cancel that charge.
- CL1's bottom plate faces the switch, so its parasitic hangs on that node and not on the tap.

The rising_release testbench runs the whole detector in fast mode and prints the release level on that ramp and its margin over the falling threshold of a DC sweep. Schematic simulation, `signoff sim` of that testbench at each corner, run folder build/signoff/divider-work.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| falling threshold, DC (V) | 1.0795 | 1.0797 | 1.0797 | 1.0795 |
| release on the ramp (V) | 1.1035 | 1.0994 | 1.1014 | 1.1052 |
| release margin (mV), at least 12 | 24.0 | 19.7 | 21.6 | 25.6 |
| release margin without CL1 (mV) | 12.0 | 1.3 | 8.0 | 18.9 |

The last row is the same testbench on the divider as it was before CL1 was added.

## Testbench

benches/blocks/divider.sp runs several copies of the cell at once, each with 270 fF on the tap for the stage 1 gates and the rail fed through 5 ohm.

- Current and ratio thresholds at 1.2 V and 1.1 V, switch open and closed.
- The tap step error on a 1.15 V to 1.03 V step with a 1 ns edge, against the ideal 88.9 mV, at 5 ns and 100 ns after the step.
- Release at 1.100 V: hyst falls at 20 ns and hystb rises 1 ns later, each through 300 ohm. The tap is compared with a copy whose switch was always open, with and without the kick capacitors connected.
- Assertion at 1.090 V, the reverse sequence.
- Kick match: a vdd step through 10 fF into both the tap and ref of one copy, printing the tap's kick and the difference of the two kicks.
- Ramp offset: the rail ramp of the rising_release testbench, with the switch closed and open, printing the tap's offset from the string's ratio as the rail passes 1.100 V. The stand-in's capacitance does not change with the tap, so the closed figure shows the current that CL1 draws. In the open copy CL1 floats.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/divider.sp CORNER`, run folders build/blocks/divider/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| divider_ua at 1.2 V | 0.148 | 0.102 | 0.142 | 0.237 |
| falling threshold by ratio (V) | 1.0800 | 1.0800 | 1.0800 | 1.0800 |
| rising threshold by ratio (V) | 1.1000 | 1.1000 | 1.1000 | 1.1000 |
| switch on-resistance (ohm) | 484 | 410 | 726 | 560 |
| switch leakage, open (pA) | 0.02 | 0.00 | 1.9 | 17 |
| tap step error at 5 ns (mV) | 0.63 | 1.82 | 1.67 | -0.89 |
| tap step error at 100 ns (mV) | -1.28 | 0.04 | -0.13 | -2.81 |
| release error at 5 ns (mV) | 0.69 | -0.40 | -0.43 | 1.64 |
| release error at 1 us (mV) | -0.26 | -1.11 | -1.05 | 0.32 |
| assertion error at 5 ns (mV) | -1.63 | -0.85 | -0.81 | -2.35 |
| assertion error at 1 us (mV) | -0.25 | 0.24 | 0.22 | -0.57 |
| tap kick (mV) | 13.7 | 11.5 | 11.4 | 16.3 |
| tap minus ref, 1 ns after the kick (mV) | -0.07 | -0.05 | -0.05 | -0.10 |
| tap minus ref, 0.9 us after the kick (mV) | -0.31 | -0.27 | -0.25 | -0.33 |
| ramp offset, switch closed (mV) | -10.3 | -11.9 | -8.9 | -7.5 |
| ramp offset, switch open (mV) | -3.7 | -1.9 | -1.4 | -3.9 |

Errors and offsets are tap voltages. Multiply by 81/60 for the rail, or by 77/56 with the switch closed. Without the kick capacitors, the tap at typical sits 16.0 mV low 5 ns after release and still 12.5 mV low after 1 us.

## Open points

- The tap step error of -2.8 mV at 100 ns at fast_hot is the MIM corner moving Ct but not the stage 1 gates. It is inside the 3 mV that the response budget allows.
- CL1 is sized against stage 1's present input pair in fast mode. A change to that pair's size needs CL1 resized with the rising_release testbench. The release on a rising ramp in micropower mode has no testbench of its own.
- The reference filter adds 16 units and 2.1 pF of cap_cmim that the plan did not have. Its layout must sit beside the string so that rhigh and cmim track.
