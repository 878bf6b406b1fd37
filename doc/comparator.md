# Comparator

The comparator squares the decision of the preamplifier. It is a PMOS pair with NMOS diode loads and a weak cross-coupled NMOS pair, followed by a mirror stage that converts to single-ended and a small inverter that gives out. out goes high when inp is above inn.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply |
| vss | ground | ground |
| vbp | input | PMOS unit gate from the bias cell |
| inp, inn | input | stage-4 outputs, common mode 0.4 to 0.8 V |
| out | output | rail-to-rail decision, drives the output driver's first inverter |

## Circuit

| Device | Size | Role |
|---|---|---|
| Mtail | sg13_hv_pmos w=20u l=2u ng=10 | tail, 10 PMOS units (20 uA fast) |
| M1, M2 | sg13_hv_pmos w=16u l=0.5u ng=4 | input pair, well tied to the common source |
| M3, M4 | sg13_hv_nmos w=3u l=0.6u ng=3 | diode loads |
| M5, M6 | sg13_hv_nmos w=2u l=0.6u ng=2 | cross-coupled pair, 2 of the 3 diode fingers |
| M7, M8 | sg13_hv_nmos w=1.5u l=0.6u | mirror stage inputs, half the diode |
| M9, M10 | sg13_hv_pmos w=2u l=0.5u | PMOS mirror |
| M11, M12 | sg13_hv_pmos w=4u l=0.5u, sg13_hv_nmos w=0.5u l=0.6u | output inverter |

Wire loads of 1 to 3 fF are placed on every inner node.

- The cross-coupled pair is made of the same 1 um fingers as the diodes. A first version with w=2.1u against w=3u had the right area ratio, but the narrow-width shift of the threshold made the cross pair stronger than the diodes in micropower mode at slow_cold, and the stage had a small hysteresis there. With equal fingers the first-stage gain is 4.0 to 4.9 at every corner and mode, and no hysteresis is seen.
- M8 pulls the decision node low directly when inp is above inn, and the inverter turns this into the rising edge of out. The rising edge of reset, which is the timed one, therefore avoids the slower PMOS mirror path. The inverter is skewed (strong PMOS) so that it trips early on a falling decision node.
- Every gate that swings the whole supply (M11, M12) uses the rated length.
- When out is low, the mirror stage carries the current of the high diode, so the cell draws more in that state. That is the idle state of the detector.

## Offset

The offset is estimated from the device areas with A_VT of 4.5 mV um (PMOS) and 7 mV um (NMOS) per device, referred to the input through the simulated gm at the trip point. The pair contributes 2.2 mV, the loads most of the rest, and the mirror stage is divided by the first-stage gain.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| offset_sigma_fast_mv | 7.1 | 7.9 | 6.7 | 6.6 |
| offset_sigma_micro_mv | 7.5 | 7.6 | 7.4 | 7.4 |

Divided by the preamplifier gain of 7.4 and scaled to the rail by 81/60, the worst case is 4.3 mV at 3 sigma. The threshold budget allows 2.0 mV for this term. Because random terms add in quadrature, the total falling-threshold error grows from 13.5 mV to about 14.1 mV against the 15 mV limit.

## Testbench

benches/blocks/comparator.sp runs one copy of the cell in each mode, each biased by an ideal unit current (2.0 uA or 33.3 nA) into one diode-connected PMOS unit with 1.5 pF to the supply. The input common mode comes from an NMOS diode (w=8u l=1u) carrying the stage-4 load current (6.6 uA fast, 110 nA micro), so it follows corner and mode. The differential input steps from -0.2 V to +0.1 V and back with 0.3 ns edges through 1 kOhm on each side. out drives 5 fF for the next inverter.

Delays are timed from the middle of the input edge to out at vdd/2. The DC trip point is found from two sweeps that approach it from opposite sides, and the difference of the two is printed as hysteresis.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/comparator.sp CORNER`, run folders build/blocks/comparator/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| delay_fast_rise_ns | 3.83 | 3.55 | 4.30 | 4.16 |
| delay_fast_fall_ns | 4.31 | 3.87 | 4.72 | 4.85 |
| delay_micro_rise_ns | 105 | 96 | 122 | 115 |
| delay_micro_fall_ns | 116 | 105 | 137 | 129 |
| current_fast_high_ua | 20.1 | 20.1 | 20.1 | 20.2 |
| current_fast_low_ua | 31.8 | 31.9 | 30.4 | 31.5 |
| current_micro_high_na | 336 | 335 | 336 | 338 |
| current_micro_low_na | 700 | 717 | 616 | 683 |
| trip_fast_mv | 2.35 | 1.87 | 1.73 | 2.99 |
| trip_micro_mv | 3.26 | 2.53 | 3.03 | 4.26 |
| hysteresis_fast_mv | 0 | 0 | 0 | 0 |
| hysteresis_micro_mv | 0 | 0 | 0 | 0 |
| first_stage_gain_fast | 4.5 | 4.0 | 4.9 | 4.9 |
| first_stage_gain_micro | 4.4 | 4.3 | 4.4 | 4.4 |
| input_cm_fast_v | 0.73 | 0.81 | 0.72 | 0.62 |
| input_cm_micro_v | 0.53 | 0.64 | 0.47 | 0.38 |

out reaches the rails within 1 uV in both states at every corner. The sweep step is 0.05 mV, which is the resolution of the hysteresis figure.

## Open points

- The fast-mode delay is 3.5 to 4.3 ns on the rising edge, against about 2 ns in the response budget. Smaller loads help little, because the losing diode node has to discharge through its own falling current, and the winning node starts from near vss, where the cross-coupled device holds it. In trial runs, halving the load area saved 0.5 to 1 ns and raised the load share of the offset by 40%. Reaching 2 ns would need roughly twice the current.
- In micropower mode the idle current is 0.62 to 0.72 uA, where the budget assumed 0.33 uA. M7 sits at about 2.3 V drain against the 0.6 V of its diode, and in weak inversion the resulting DIBL roughly doubles its copy of the diode current. In a trial run, a longer M7 and M8 (l=1u) cut this by only about 13% and cost 1.2 ns of fast-mode delay, so they were not kept.
- The systematic trip point of 1.7 to 4.3 mV at the input comes from the same drain difference in the mirror stage. It is 0.3 to 0.8 mV at the rail after the preamplifier gain.
