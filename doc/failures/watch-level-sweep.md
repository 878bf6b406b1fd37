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

## Loading left by source stepping

We reran the three decks that fell back, from their run folders, and looked at every node of the sweep.

- The low readings do not come from the fallback's own solution. Where Newton's method fails at a point, ngspice tries dynamic gmin stepping, true gmin stepping, source stepping and then the transient fallback. Its source stepping ends by setting the diagonal gmin of the matrix to the gmin option, 1e-11 S, instead of clearing it, and every later point of the same analysis is solved with it, whether source stepping found the point or the transient fallback followed. That is 100 GOhm from every node to ground. The rhigh units have three nodes each, so the 20 MOhm level string loses current along its length (170 nA in its top unit, 160 nA in its bottom one). In fast mode at typical, sample 9, the level node then sits at 0.6194 V instead of 0.6317 V, the slow copy 7 mV below the pin, and reset rises at 0.6135 V instead of about 0.6272 V. The same deck with `.options gshunt=1e-11` puts the level node at the same 0.61940 V and reset at the same 0.6135 V, and a sweep forced into source stepping at its first point drops the level node by the same 12 mV from its second point on. The sign-off prints a note only for the transient fallback, so a sweep rescued by source stepping alone reads a wrong level without one.
- Newton's method fails only while the pin sense is half way through its trip, with pin_ok between about 0.8 V and 2.7 V. In sample 9 this band runs from 0.6265 V to 0.6284 V, and reset rises in it at about 0.6272 V (operating points at 0.6271 V and 0.6273 V). A falling sweep fails at its first point in the band in steps of 1 mV, 50 uV or 10 uV, and a rising one at its first point from below. Operating points started afresh in the band fail both kinds of gmin stepping, and only source stepping or the transient fallback finds them. Dynamic gmin stepping gets down to 1e-11 S and fails only its last step, to no loading.
- The failure is numerical, not a fold. pin_ok follows one smooth curve through the band from either side, and changes to the netlist that barely move the solution also move the failure. 100 GOhm on a handful of watch nodes, a source holding level_gate at its own voltage, or KLU in place of Sparse 1.3 each let the same sweep through, and so does a vntol of 1e-5, while abstol and reltol make no difference.
- The clear is not involved. In a DC sweep lost stays below 0.1 V until the pin is well below the level, and at typical without mismatch reset rises at 0.6238 V while lost rises at 0.606 V. There the clear empties the slow copy, and the current of RS, about 75 nA, pulls the pin down by 70 uV through the 1 kOhm source. That is a small fold, but 18 mV after reset has risen. With the source at 1 Ohm, sample 9 still fails at the trip.

## Ramp in steps of 2 mV

Both decks now ramp the reference source down from 0.75 V to 0.49 V at 1 V/s in a transient with steps of 2 ms. Each step is a DC point 2 mV below the last, as the watch settles in tens of microseconds. Where Newton's method fails, a transient retries the point with a shorter step, in which the node capacitances steady the matrix, and it leaves gmin and the sources alone. The points fall on the even millivolts of the former 1 mV sweep, so where both converge they read levels 0.5 mV apart, the middle of the 2 mV step against the middle of the 1 mV step within it. A run takes about 4 s, against about 5 s for the sweep.

Finer ramps stopped more runs with a timestep too small. Each stop came at a step from a point where the watch's gate, the comparator or the clear was part way through its flip. In the run we traced, a Newton step from there sent the bias lines far enough for the PSP model to take the logarithm of a negative number, first in the tail transistors of the fourth preamplifier stage. The OSDI models start from the last iterate, so the NaN stayed in every shorter retry and the run could not go on.

| Ramp | Runs | Stopped |
|---|---|---|
| 1 V/s in 2 ms steps (2 mV) | 248 | none |
| 0.5 V/s in 2 ms steps (1 mV) | 248 | 2, one at the trip and one at the clear |
| 2 mV steps, then 0.1 mV steps 4 mV either side of the crossing | 248 | 1 |
| 2 mV steps, then 1 V/s in 50 us steps 4 mV either side of the crossing | 248 | 4 |
| two ramps in 2 mV steps, 1 mV apart | 10, those that had stopped or fallen back | 1 |

At 1 V/s in 50 us steps the watch lags its DC level by about 0.1 mV (sample 9 read 0.62713 V, and 0.62722 V at 0.125 V/s), against 4 to 5 mV at 0.1 mV/us.

We ran both decks at typical, slow_cold, slow_hot and fast_hot with 30 samples, and the former DC sweeps beside them on the same netlists. Every one of the 248 ramps ran to the end, with a single dynamic gmin stepping at its start and no fallback. The former sweeps fell back from Newton's method in 12 of their 248 runs, not only in the 3 that the sign-off noted, and 9 of those read the level 9.5 mV to 16.5 mV low. Only 2 of the 9 took the transient fallback, and the other 7 were rescued by source stepping and carried no note.

| Corner | Mode | Former sweeps, mean and sigma | Ramps, mean and sigma |
|---|---|---|---|
| typical | fast | 0.6228 V, 4.28 mV | 0.6235 V, 2.75 mV |
| typical | micropower | 0.6237 V, 2.67 mV | 0.6235 V, 2.75 mV |
| slow_cold | fast | 0.5706 V, 4.91 mV | 0.5717 V, 2.79 mV |
| slow_cold | micropower | 0.5712 V, 4.68 mV | 0.5716 V, 2.75 mV |
| slow_hot | fast | 0.5629 V, 3.94 mV | 0.5635 V, 2.76 mV |
| slow_hot | micropower | 0.5633 V, 3.82 mV | 0.5636 V, 2.75 mV |
| fast_hot | fast | 0.6753 V, 2.78 mV | 0.6752 V, 2.92 mV |
| fast_hot | micropower | 0.6750 V, 3.30 mV | 0.6752 V, 2.93 mV |

In the 236 runs where the former sweep converged without help, the ramp reads 0.48 mV below or 0.52 mV above it in 211, within 0.75 mV in 20 more, where the ramp shortened its steps near the trip, and 1.48 mV below in 5. In those 5 the trip lies just above a point of the ramp, and the ramp's lag of about 0.1 mV carries it to the next point. The nominal levels are 0.6230 V, 0.5710 V, 0.5630 V and 0.6750 V in both modes. The two modes read the same level in 105 of the 124 pairs and within 1.1 mV in the rest, where the steps near the trip differ. In the sign-off's terms mean ±3 sigma spans 0.555 V at slow_hot to 0.684 V at fast_hot in both modes.

## The ramp on the final netlist

Those runs were made on the netlist before the watch gained Mlost_hold and before the wire loads were set to the drawn top cell's wiring. In the clean-clone CI at commit 3bb0676, with both, 19 of the 240 mismatch runs of the ramp stopped with a timestep too small (5 in fast mode, 14 in micropower mode, trouble reported at the tap or at vref), and the sign-off failed on them. The decks went back to the DC sweeps, which the sign-off passes, with the notes of transient fallback and the silent low readings after source stepping described above. A measurement of the watch level that neither ngspice's source stepping nor a stiff step at the trip can spoil is still open (signoff/pending).
