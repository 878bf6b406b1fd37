# Bias

The bias cell turns the 1 uA bench reference into the two gate lines of the detector. vbp sets every PMOS tail and vbn sets every NMOS bleed. The fast pin selects a mirror leg, and because vbn is made from vbp, one switch scales tails and bleeds by the same factor of 60.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply, 3.0 to 3.6 V |
| vss | ground | ground |
| iref | input | 1 uA into the pin, sunk by an NMOS diode (about 0.79 V typical) |
| fast | input | high selects fast mode |
| vbp | output | PMOS unit gate, decoupled to vdd |
| vbn | output | NMOS unit gate, no added capacitance |

A PMOS unit (sg13_hv_pmos w=2u l=2u, source and bulk at vdd) carries 2.0 uA in fast mode and 33.3 nA in micropower mode. An NMOS unit (sg13_hv_nmos w=2u l=2u, source and bulk at vss) carries the same.

## Circuit

- The iref diode is sg13_hv_nmos w=2u l=4u. We chose L = 4u over 2u because the mirror legs work into vbp at about 2.3 V while the diode sits at 0.8 V. At L = 2u that drain difference made the x4 leg 8% high, at 4u it is 3%.
- The fast leg is four fingers of the diode device (w=8u l=4u ng=4) and mirrors 4 uA.
- The micropower leg is 15 diode devices in series with common gates, which behaves as one device 15 times as long and mirrors 67 nA.
- The fast leg is switched at its gate. Its drain sits on vbp permanently, a switch (w=2u l=0.6u, gated by fast) joins its gate to iref, and a second switch (w=1u l=0.6u, gated by fastb) grounds the gate in micropower mode. A drain switch was used first, but the node between switch and mirror then swung 1.85 V within each 1 ns pin edge and stopped ngspice when the pin toggled fast (see the design failure notes). On a change to fast mode the leg's gate shares its charge with iref, which adds about 80 ns to the settling.
- The micropower leg keeps an hv NMOS switch (w=2u l=0.6u) on its drain side, gated by fastb, so the mirror sources stay at vss like the diode. Its node moves with 67 nA and gives the simulator no trouble.
- The legs pull from the vbp diode, two PMOS units (w=4u l=2u ng=2), so each unit carries half the leg current.
- Two more PMOS units on vbp feed the vbn diode of two NMOS units (w=4u l=2u ng=2). This branch carries 4 uA fast and 67 nA micro.
- vbp is decoupled by a PMOS capacitor (w=60u l=5u ng=6, 300 um2, gate at vbp and the rest at vdd). It gives about 1.5 pF while the channel is inverted in fast mode, and less in micropower mode, where the ripple row does not apply.
- The fast-pin inverter (PMOS w=2u l=0.5u, NMOS w=1u l=0.6u) makes fastb. Both lengths are the rated ones because its gate swings the whole supply.
- The schematic carries no wire loads. The drawn cell puts 34.5 fF on iref, 16.3 fF on the fast leg gate, 13.9 fF on fastb, 10.9 fF on vbn and 8.7 fF on the micropower leg node (layout notes).

The two branches on vdd carry 8 uA in fast mode and 0.13 uA in micropower mode, not counting iref. This follows from the leg currents and was not measured at the supply pin.

## Testbench

benches/blocks/bias.sp drives iref from its own 1 uA source and the fast pin through 100 ohm with 100 ps edges. vdd ramps from 0 in 5 us with iref present and fast high. The fast pin goes low at 12 us and high again at 40 us.

One PMOS unit with its drain held at 1.65 V (a typical tail source node) and one NMOS unit with its drain held at 0.5 V measure the unit currents. The gate load on vbp is 84 tail units and on vbn 40 bleed units. Each load is a single device with m because only its gate charge matters here. A PMOS unit presents 13.6 fF of gate capacitance in fast mode and 8.9 fF in micropower mode (small-signal, typical), so the vbp load is about 1.1 pF in fast mode.

Settling is the time from the fast pin edge until the unit current stays within 2% of its final value.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/bias.sp CORNER`, run folders build/blocks/bias/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| tail_unit_fast_ua | 2.069 | 2.052 | 2.047 | 2.084 |
| tail_unit_micro_na | 33.87 | 33.75 | 33.82 | 34.12 |
| bleed_unit_fast_ua | 2.031 | 1.999 | 2.015 | 2.061 |
| bleed_unit_micro_na | 33.97 | 33.4 | 34.05 | 34.59 |
| tail_ratio | 61.09 | 60.81 | 60.54 | 61.07 |
| bleed_ratio | 59.79 | 59.86 | 59.19 | 59.58 |
| off_leg_leak_pa | 0.01766 | < 0.01 | 1.34 | 12.37 |
| tail_startup_us | 2.772 | 3.104 | 3.096 | 2.563 |
| bleed_startup_us | 2.494 | 3.076 | 2.718 | 1.979 |
| vbp_settle_to_micro_us | 5.348 | 4.483 | 6.445 | 6.506 |
| vbn_settle_to_micro_us | 5.546 | 4.646 | 6.692 | 6.757 |
| vbp_settle_to_fast_ns | 918 | 842 | 1014 | 1026 |
| vbn_settle_to_fast_ns | 933 | 857 | 1031 | 1043 |

- The units run 2 to 4% above 2.0 uA in fast mode because the tail drain in the testbench is lower than the vbp diode's own. The ratio stays within 1.5% of 60 at every corner.
- The leakage of the grounded fast leg is 12 pA at fast_hot, against the 67 nA micropower leg.
- Start-up times are from the start of the vdd ramp to 90% of the fast-mode unit current. The tail unit comes up later only because its drain is held at a fixed 1.65 V while vdd is still low.
- vbn settles 15 to 25 ns after vbp in both directions, because it is made from vbp. The bleeds therefore never lead the tails by more than that.
- Going to micropower mode is slow (about 6.5 us) because the vbp diode's own falling current has to discharge the decoupling and the tail gates. Going to fast mode takes about 1 us, set by 4 uA slewing about 2.6 pF after the leg gate has been refilled from iref.

The ripple rejection of vbp was not simulated in this testbench. It will be covered by the ripple bench of the whole detector.
