# Preamplifier stages

The preamplifier is four DC-coupled stages, preamp_stage1 to preamp_stage4, one xschem cell each. Every stage is an hv PMOS pair with its well tied to the common source, a PMOS tail on vbp, and NMOS diode loads with an NMOS bleed sink on vbn beside each diode. The output common mode is the diode V_GS, which is also the input level of the next pair, so no level shift is needed. Stage 1 sees vref (0.80 V through 1 kOhm) on inp and the tap on inn, and outp - outn = +A (inp - inn).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply |
| vss | ground | |
| vbp | input | tail and replica gate bias, one PMOS unit per 2.0 uA fast |
| vbn | input | bleed gate bias, one NMOS unit per 2.0 uA fast |
| inp, inn | input | differential input |
| outp, outn | output | differential output, outp is the drain of the inn device |

## Gain and sizing

The input pair and the diodes run at equal inversion coefficients, so the stage gain is (I_branch/I_diode)(n_n/n_p) from weak to strong inversion. We set the diode width by simulation until the gain was the same in both modes, and then set the bleed width until the gain was near 1.65. The diode then carries about 51% of the branch current rather than the 55% of the first estimate, because the swing clamp below also loads the outputs slightly at balance.

| Device | Stage 1 | Stage 2 | Stage 3 | Stage 4 |
|---|---|---|---|---|
| tail (w/l, ng) | 48/2, 24 | 40/2, 20 | 32/2, 16 | 24/2, 12 |
| tail units, fast current | 24, 48 uA | 20, 40 uA | 16, 32 uA | 12, 24 uA |
| input pair, each (w/l, ng) | 60/0.8, 6 | 38/0.8, 4 | 24/0.8, 4 | 15/0.8, 2 |
| diode, each (w/l, ng) | 24/1.5, 4 | 9.5/1.0, 2 | 5.8/1.0, 2 | 3.7/1.0, 1 |
| bleed, each (w/l) | 11.7/2 | 9.9/2 | 7.9/2 | 5.9/2 |
| clamp (w/l) | 2.92/0.6 | 2.48/0.6 | 1.98/0.6 | 1.48/0.6 |
| level shift (w/l, ng) | 40/0.6, 4 | 40/0.6, 4 | 40/0.6, 4 | 40/0.6, 4 |
| replica diode, replica bleed (w/l) | 2/1.5, 0.975/2 | 0.95/1.0, 0.99/2 | 0.725/1.0, 0.988/2 | 0.617/1.0, 0.983/2 |

Widths and lengths are in um. Every device whose matching matters is a single instance with fingers, and no m= is used. The cells carry no estimated wire loads of their own, because they are drawn and their extraction replaces them. The wires between stages keep 3 fF each in spice/preamp.spice.

- The pair area falls by about 1.6 a stage (48, 30, 19, 12 um2).
- Stage 1 keeps a 1.5 um diode for matching. Stages 2 to 4 use 1.0 um diodes, which lowers their output capacitance and took about 0.6 ns off the fast chain delay at slow_hot.
- The bleeds have the same 2 um length as the bias unit, so their share tracks the bias over corners.

## Offset estimate

We estimated the input-referred offset sigma by hand from the sizes, with the kit's 4.5 mV um (PMOS) and 7 mV um (NMOS). The diode term is divided by the stage gain. The bleed term is multiplied by gm_bleed/gm_pair, which is 0.49 in weak inversion and lower in fast mode, so the estimate is the micropower worst case. No mismatch simulation of the stages alone was run.

| Stage | Stage sigma (mV) | Referred to the tap (mV) |
|---|---|---|
| 1 | 1.69 | 1.69 |
| 2 | 2.51 | 1.52 |
| 3 | 3.13 | 1.15 |
| 4 | 3.89 | 0.86 |
| total | | 2.69 |

## Swing clamp

Each stage carries one NMOS clamp across outp and outn. Its gate is made by a replica branch inside the stage: one PMOS unit on vbp feeds a level-shift diode that sits on a scaled copy of the stage's diode and bleed. The replica node is a copy of the balanced output, and the clamp gate sits one level-shift V_GS above it. The level-shift device is 40 um wide, so at balance the clamp is biased at 1/80 of the bleed current and costs only a few percent of gain. When a stage is overdriven, the weak output falls until the clamp supplies the bleed from the strong output. The weak-side diode therefore stays on and the output stops 0.1 to 0.15 V below the common mode instead of falling to vss. The replica is open loop and tracks mode and corner.

A cascoded bleed with its gate 0.15 V below the replica output does not work. We checked this with one stage in micropower mode at the typical corner, with the cascode the size of the diode and its gate held 0.15 V below the output common mode.

| Quantity | Plain bleed | Cascoded bleed |
|---|---|---|
| bleed current | 182 nA | 6.0 nA |
| diode share of the branch | 0.55 | 0.985 |
| stage gain | 1.68 | 1.00 |

The cascode source has no room below its gate, so the bleed falls into triode and the cascode passes about 1/66 of the diode current. The bleed is lost at balance and the gain falls to unity.

A first version of the chosen clamp used a narrow clamp device with a short level-shift device. In fast mode it worked at 100 mV input but could not carry the whole bleed once a stage was fully switched. At the 1.15 V hold level, stage 3 and stage 4 outputs fell to 0.29 V and 0.06 V, and the chain took 7.0 ns at typical. Widening both devices by the same factor keeps the clamp off at balance and lets it carry the full bleed near the common mode.

## Testbenches

Both benches replace the bias block with a fixture, an ideal current into one diode-connected PMOS unit (vbp) and one NMOS unit (vbn), at 2.0 uA (fast) and 33.3 nA (micropower). The supply currents below therefore do not include the bias.

- benches/blocks/stage.sp drives each stage at its own input common mode, taken from a balanced copy of the chain, and sweeps the differential input from -100 to 100 mV. It prints the gain at balance, the diode share, the weak-side diode current and output low level at 100 mV, the output common mode and the stage 1 input capacitance.
- benches/blocks/chain.sp runs the four stages in a chain. Stage 1 inp is at 0.80 V through 1 kOhm, and inn is fed through 100 ohm from a source that steps from 0.852 V to 0.763 V with a 1 ns edge. The stage 4 outputs carry 20 fF each as an estimate of the comparator gates. The delay is timed from the input difference crossing zero to the stage 4 output difference crossing zero.

All results are schematic simulation with the estimated wire loads, from `scripts/blockbench.sh` at each corner. Every run completed without an ngspice error.

## Results

Stage gain at balance:

| Stage, mode | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1, fast | 1.660 | 1.711 | 1.655 | 1.648 |
| 2, fast | 1.674 | 1.710 | 1.670 | 1.663 |
| 3, fast | 1.653 | 1.672 | 1.663 | 1.656 |
| 4, fast | 1.644 | 1.675 | 1.646 | 1.637 |
| 1, micropower | 1.667 | 1.697 | 1.651 | 1.651 |
| 2, micropower | 1.680 | 1.710 | 1.660 | 1.662 |
| 3, micropower | 1.657 | 1.671 | 1.647 | 1.650 |
| 4, micropower | 1.651 | 1.666 | 1.642 | 1.645 |

The diode share is 0.50 to 0.53 in every stage, mode and corner.

Clamp at 100 mV differential input, typical corner:

| Stage | Weak diode, fast | Output low, fast (common mode) | Weak diode, micropower | Output low, micropower (common mode) |
|---|---|---|---|---|
| 1 | 2.12 uA (17%) | 0.599 V (0.709 V) | 9.1 nA (4.4%) | 0.396 V (0.505 V) |
| 2 | 1.89 uA (18%) | 0.634 V (0.747 V) | 5.7 nA (3.4%) | 0.417 V (0.535 V) |
| 3 | 2.10 uA (25%) | 0.664 V (0.767 V) | 5.8 nA (4.3%) | 0.433 V (0.543 V) |
| 4 | 1.83 uA (29%) | 0.686 V (0.786 V) | 4.4 nA (4.3%) | 0.440 V (0.550 V) |

The percentage is the weak diode current as a fraction of its balanced current. The lowest fraction at any corner is 11% (fast) and 2.2% (micropower), both at slow_cold.

Chain and interface figures:

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| delay, fast (ns) | 4.35 | 3.94 | 5.06 | 4.99 |
| delay, micropower (ns) | 90 | 68 | 119 | 118 |
| stage 4 output at the hold, fast (V) | -0.269 | -0.257 | -0.295 | -0.288 |
| stage 4 output at the hold, micropower (V) | -0.143 | -0.112 | -0.181 | -0.179 |
| stage 4 output common mode, fast (V) | 0.786 | 0.865 | 0.790 | 0.692 |
| stage 4 output common mode, micropower (V) | 0.550 | 0.660 | 0.503 | 0.413 |
| chain supply current, fast (uA) | 152.5 | 152.2 | 152.3 | 152.8 |
| chain supply current, micropower (uA) | 2.56 | 2.55 | 2.55 | 2.56 |
| stage 1 input capacitance, fast (fF) | 89.8 | 89.1 | 85.8 | 91.1 |
| stage 1 input capacitance, micropower (fF) | 61.8 | 60.5 | 61.0 | 64.4 |

The chain current is the four tails (144 uA fast, 2.40 uA micropower) plus one replica unit per stage. The input capacitance is the small-signal value at balance.

## Open points

- The fast chain delay is 5.06 ns at slow_hot and 4.99 ns at fast_hot, above the 4.5 ns that the response budget gives the preamplifier. Stage 1 alone takes about 1.5 ns there. Shorter diodes in stage 1 would be faster but push the offset estimate past 2.7 mV.
- The stage 4 output common mode spans 0.41 V to 0.87 V over modes and corners, and the comparator input must accept that range.
- Not run at block level: mismatch samples, noise and the mode change transients. The whole detector's mismatch rows (30 fixed-seed samples a corner, `signoff run`) put the falling threshold's mean ±3 sigma at 1.0711 to 1.0904 V with the stages and the comparator extracted, and at 1.0673 to 1.0930 V on the schematic, over both modes and every corner.
- The results above are from the schematics, which took their wire loads out when the cells were drawn. The chain figures were made before that, with 3 to 5 fF inside each cell.
