# Watch level sweep losing convergence at the trip

The first ref_watch_level testbench swept vref down with a fast-mode and a micropower detector in one deck. In the sign-off run of the extracted core, 3 of the 30 typical mismatch samples gave no figure: at the trip point (vref about 0.628 V) Newton's method failed, then gmin stepping, source stepping and ngspice's transient fallback all failed, and the run was void. The sign-off failed on it.

## Cause

At the watch level one step of 1 mV flips the whole chain from the pin sense to reset, and in the watch it also fires the clear and empties the slow copy. With two detectors in one deck the sweep takes two such flips, and where one of them flipped Newton's method from the previous point did not always converge. In 6 of the 30 typical samples ngspice fell back on its transient solution at that point, and in 3 that failed too. Where the fallback succeeded its solution need not be settled in the watch's nanoampere nodes: in a later run of the same deck with the shunt below, samples 20 and 27 read 0.6125 V and 0.6105 V, against 0.6265 V and 0.6235 V from sweeps of the same samples that converged.

## Attempts

- 1 TOhm from every node to ground (ngspice's rshunt): the three failed samples converged, but 4 others of the 30 still fell back.
- More iterations for a sweep point (itl2 of 200 and 500), more gmin and source steps (100 each), a larger gmin (1e-10), and steps of 0.5 mV and 2 mV: the failing samples still fell back.
- reltol of 1e-3 with the shunt: 3 of the 4 converged.

## Fix

One detector a deck: ref_watch_level holds the fast-mode detector and ref_watch_level_micro the micropower one, each with the shunt and reltol of 1e-3. In the sign-off run of the extracted core all 248 sweeps of the two decks then ran to the end, two of them with gmin stepping at one point; one start at 0.80 V (micropower mode, slow_cold, sample 10) took the transient fallback, and its level, 0.5775 V, equals the fast-mode deck's for the same sample. Each deck runs in about 12 s, against about 70 s for the deck with both modes. The two modes gave the same level in each of the 124 pairs of runs, as the watch and its permit are the same hardware in both.

## Drawn watch

With every leaf extracted and the solver options shared by all benches (solver notes), the fast-mode sweep failed again, nominal at slow_cold: Newton's method, gmin stepping and source stepping all failed at 0.572 V, where the pin sense sat half way through its trip (pin_ok at 1.5 V), and the transient fallback took over. The level read was 0.5725 V. With itl2 raised to 1000 the sweep converged by source stepping instead, but read 0.5535 V, because the solution found at 0.571 V had the level node 16 mV low and the pin sense off again, while the micropower deck read 0.5715 V.

We then ramped the reference down at 0.1 mV/us in a transient instead. The two modes read the same level, 4.3 to 5.2 mV below the DC figure because of the watch's response time, but in the sign-off run 1 of the 240 runs on the extracted watch and 4 of the 240 on the watch's schematic stopped at the trip with a timestep too small (trouble at vref or iref). Ten picofarads of decoupling on the reference pin cured the first of them and none of the others, and neither did a larger transient iteration limit (itl4 of 100).

The whole detector now simulates the watch from its schematic (design failure notes, watch-extracted-power-up), and with the schematic the DC sweep from 0.75 V to 0.49 V converged in the four runs that the ramp had stopped. Both decks are DC sweeps again. In the clean-clone CI run 3 of the 248 sweeps still took the transient fallback: micropower mode at slow_cold read 0.5725 V against the fast-mode deck's 0.5715 V, but fast mode at slow_cold sample 12 and typical sample 9 read 0.5525 V and 0.6135 V against 0.5695 V and 0.6275 V from the micropower deck. A sweep that converges through the trip stays open, with the schematic and with the extracted watch.
