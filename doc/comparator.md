# Comparator

The comparator squares the decision of the preamplifier. Its first stage is a PMOS pair with NMOS diode loads and a weak cross-coupled NMOS pair. A swing clamp keeps the losing load node off vss, a cascoded NMOS copy of one diode sinks the decision node against a PMOS current source, and a small starved inverter gives out. out goes high when inp is above inn. A power-up hold keeps out high until the first stage has headroom, and while the reference watch withholds its permit.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply |
| vss | ground | ground |
| vbp | input | PMOS unit gate from the bias cell |
| vbn | input | NMOS unit gate from the bias cell, for the inverter's starving device |
| inp, inn | input | stage-4 outputs, common mode 0.4 to 0.8 V |
| watch_ok | input | release permit from the reference watch, rail to rail |
| out | output | rail-to-rail decision, drives the output driver's first inverter |

## Circuit

The schematic is xschem/comparator.sch.

| Device | Size | Role |
|---|---|---|
| Mtail | pmos w=20u l=2u ng=10 | tail, 10 units (20 uA fast, 333 nA micropower) |
| M1, M2 | pmos w=16u l=0.5u ng=4 | input pair, wells on the common source |
| M3, M4 | nmos w=3u l=0.6u ng=3 | diode loads |
| M5, M6 | nmos w=2u l=0.6u ng=2 | cross-coupled pair, loop gain 4/9 |
| Mclamp | nmos w=1u l=0.6u | swing clamp between the load nodes |
| Mrep, Mshift, Mreplica | pmos 2u/2u, nmos 10u/0.6u, nmos 1u/0.6u | clamp gate: one unit into a level shift on a replica load node |
| Mcascode, M8 | nmos 4u/0.6u ng=2, nmos 6u/0.6u ng=6 | decision sink, twice the load_inn diode, cascoded |
| Mpull | pmos w=12u l=2u ng=6 | 6 units, equal to M8 at balance |
| Mready_feed, Mready_pair, Mready_diode | pmos 2u/2u, pmos 2u/2u, nmos 2u/2u | ready branch |
| Mready, Mready_load | nmos 6u/2u ng=3, pmos 2u/2u | ready sense, three units against one |
| Mhold | nmos w=1u l=0.6u | holds the decision node low until ready |
| Mpermit, Mpermit_up | nmos w=2u l=0.6u, pmos w=1u l=0.5u | release permit: in series below Mready, and from vdd to ready_b |
| M11, M12, Mstarve | pmos 2u/0.5u, nmos 0.5u/0.6u, nmos 2u/2u | output inverter, pull-down starved by one vbn unit |

- At balance each load node carries 10 uA, 6 uA in its diode and 4 uA in its cross device. M8 copies twice the diode, 12 uA, which is what Mpull sources. The cascode holds M8's drain near the diode's own level, so the copy is true in both modes. Without it M8 saw about 2 V of drain and the trip moved by 1.5 to 2.5 mV at the rail, differently in each mode.
- The clamp gate sits one low-density V_GS above a replica of a balanced load node. At balance the clamp is nearly off. When the stage is overdriven, the losing node stops 0.1 to 0.3 V below balance instead of at vss, so it does not have to be recharged before M8 moves. The clamp costs about a quarter of the first-stage gain, which the preamplifier's gain of 7.4 covers.
- Rail healthy, load_inn is the losing node, M8 is nearly off and the decision node sits at vdd. The cell then draws its tail, the replica and the ready branch, about 26 uA. After a trip it draws about 40 uA.
- M12 is starved by one vbn unit, so the inverter draws at most 2 uA (33 nA in micropower mode) with the decision node mid-swing. This makes the release edge slow, 8 to 10 ns in fast mode and about 0.5 us in micropower mode. No row times the release.
- The ready branch stacks a long PMOS diode on an NMOS unit diode, so it needs more headroom than the first stage. Its sense device is three units against one unit of load, which leaves margin for weak-inversion mismatch in micropower mode. Until the branch runs, ready_b follows vdd and Mhold holds the decision node low, so reset is asserted.
- The permit makes ready_b a NAND of the ready sense and watch_ok. Mpermit sits in series below Mready, so with watch_ok low Mready cannot pull ready_b down. Mpermit_up raises ready_b within nanoseconds when watch_ok falls, because Mready_load alone is one unit, 33 nA in micropower mode. Neither device touches the decision node, whose wiring and core_delay are unchanged (8.48 ns at slow_hot extracted, before and after).
- Every gate that swings the whole supply (M11, M12, Mhold, Mpermit, Mpermit_up) uses the rated length.

## Offset

The offset is estimated from the device areas with A_VT of 4.5 mV um (PMOS) and 7 mV um (NMOS) per device, referred to the input through the simulated gm at the trip point. The pair contributes 2.2 mV, the loads most of the rest, and the sink and pull-up are divided by the first-stage gain. The figure leaves out the clamp.

## Testbench

benches/blocks/comparator.sp runs one copy of the cell in each mode, each biased by an ideal unit current (2.0 uA or 33.3 nA) into one diode-connected PMOS unit with 1.5 pF to the supply and into one NMOS unit. The input common mode comes from an NMOS diode (w=8u l=1u) carrying the stage-4 load current (6.6 uA fast, 110 nA micro), so it follows corner and mode. The differential input steps from -0.2 V to +0.1 V and back with 0.3 ns edges through 1 kOhm on each side. out drives 5 fF for the next inverter.

Delays are timed from the middle of the input edge to out at vdd/2. The DC trip point is found from two sweeps that approach it from opposite sides, and the difference of the two is printed as hysteresis. The first-stage gain is the gm ratio without the clamp.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/comparator.sp CORNER`, run folders build/blocks/comparator/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| delay_fast_rise_ns | 2.81 | 2.57 | 3.21 | 3.16 |
| delay_fast_fall_ns | 8.78 | 7.66 | 8.04 | 9.98 |
| delay_micro_rise_ns | 69.7 | 70.4 | 72.0 | 68.5 |
| delay_micro_fall_ns | 540 | 475 | 494 | 607 |
| current_fast_high_ua | 39.7 | 39.6 | 39.4 | 39.8 |
| current_fast_low_ua | 26.4 | 26.1 | 26.3 | 26.7 |
| current_micro_high_na | 676 | 673 | 667 | 679 |
| current_micro_low_na | 439 | 434 | 443 | 447 |
| trip_fast_mv | 1.03 | 0.98 | 1.57 | 1.16 |
| trip_micro_mv | 0.08 | 0.13 | 0.28 | -0.17 |
| hysteresis_fast_mv | 0 | 0 | 0 | 0 |
| hysteresis_micro_mv | 0 | 0 | 0 | 0 |
| first_stage_gain_fast | 4.54 | 4.04 | 4.90 | 4.93 |
| first_stage_gain_micro | 4.37 | 4.26 | 4.39 | 4.45 |
| offset_sigma_fast_mv | 6.8 | 7.5 | 6.4 | 6.3 |
| offset_sigma_micro_mv | 7.0 | 7.2 | 7.0 | 6.9 |
| input_cm_fast_v | 0.73 | 0.81 | 0.72 | 0.62 |
| input_cm_micro_v | 0.53 | 0.64 | 0.47 | 0.38 |

The rise is the timed edge (out, and with it reset, going high). The high state is the tripped one.

## Open points

- The decision node still takes about 2 ns of the rising delay at slow_hot, because M8's current grows only as load_inn rises. Doubling M8 and Mpull together saved under 0.1 ns, and a 12-unit tail saved 0.1 ns once the trip was centred again, for 4 uA more, so neither was kept.
- The first cut of this cell used a PMOS mirror for the single-ended conversion. It took 3.9 ns at slow_hot and drew 31.8 uA when idle. The margin notes compare the two.
