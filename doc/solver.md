# Solver options

Every bench of both configurations runs with one set of ngspice options, the `[spice]` options of signoff/polder_watch.toml:

```
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-11 rshunt=1e12 noopiter
```

A simulation of the IP in a larger netlist needs the same set. Without `rshunt` the operating point can fail at ss and -40 C, and ngspice then falls back to a transient start that leaves the comparator and the watch in whatever state their leakage favours. `noopiter` sends every operating point straight to gmin stepping. With every leaf extracted the direct iterations failed in most decks after all of their 1000 steps, and skipping them took the operating point of a threshold deck from 7.4 s to 2.4 s.

## Source stepping

Where ngspice finds a point of an analysis only by source stepping, it leaves the diagonal gmin of the matrix at the gmin option afterwards, 1e-11 S from every node to ground, for every later point of that analysis. The point itself is solved without it, and a point that gmin stepping finds leaves nothing behind. The transient fallback comes after a failed source stepping and keeps the same loading. In a DC sweep of the whole detector the loading pulls the watch's level node 12 mV down and moves the watch level by 9 to 17 mV, and the sign-off notes only the transient fallback (design failure notes, watch-level-sweep). A figure read from a DC sweep after such a point cannot be trusted, so the watch-level decks ramp the reference in a transient instead.

## Nodes held by leakage

We looked for nodes that, at cold, have nothing but the leakage of off devices to hold them. The search ran operating points of the whole detector (schematics, ss, -40 C, vdd 3.0 V and 3.6 V, both modes) with and without a 1 TOhm shunt from every node, in four states: rail healthy (1.2 V), rail low (1.0 V), vref at 0 V, and iref open. A node that moved by more than 5 mV for 1 pA of shunt current has a source impedance above 5 GOhm. No node of any leaf connects only to gates and capacitor plates, so none floats in the structural sense.

| Node | State | Without shunt (V) | With shunt (V) | What it is |
|---|---|---|---|---|
| watch lost_ref | reference present, 3.0 V | 2.573 | 2.476 | Mlost_ref is a diode with no current while Mpin_clear is off |
| watch nand | vref at 0 V, 3.6 V | 1.743 | 0.004 | middle of the NAND's NMOS stack with both devices off |
| comparator ready_src | vref at 0 V | 1.34 to 1.61 | 0.27 to 0.44 | between Mready and Mpermit, with Mpermit off |
| every bias line | iref open | | | vbp, vbn, the watch bias and the nodes they set |

- The first three nodes move no output. Mlost_up stays off at either voltage of lost_ref, and the other two sit below devices that are off. They are left as drawn, and the shunt holds them.
- With iref open nothing in the detector is biased, and every bias line settles where the leakages of its diode and its legs balance. Reset stays asserted in both solutions, through the starved output inverter, but the watch's output is high without the shunt and low with it at 3.0 V. Without the shunt all four of these operating points (3.0 V and 3.6 V, both modes) failed gmin and source stepping and took the transient fallback. With it every one converged at the first Newton iteration.
- The shunt moves the tap by -0.2 mV and ref by -0.06 mV at a 1.2 V rail (ss, -40 C), about +0.2 mV on the falling threshold, and the watch's level node by -1.6 to -2.0 mV. The slow copy of the reference sits 1.2 mV low, against its 54 mV window.

The decks with their own options went with this change: ref_watch_level and ref_watch_level_micro had `rshunt=1e12 reltol=1e-3`, and fast_setup, rail_collapse and ref_late had `noopiter`, which every deck now has.
