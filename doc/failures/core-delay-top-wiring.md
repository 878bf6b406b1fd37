# Core delay over its budget with the top cell's wiring

core_delay (signoff/core.toml) is the preamplifier and comparator's share of the 10 ns response, at most 8.5 ns, on the core with its wire loads between the stages. With the estimated 3 fF on each stage output and 4 fF on prep and pren it was 8.48 ns at slow_hot. Once those loads were set to the drawn top cell's wiring it rose to 8.72 ns. The whole detector still meets response_fast: 9.23 ns at slow_hot on the leaf-by-leaf sign-off and on the whole extracted top cell alike.

## Cause

The drawn wiring between the stages adds 30 to 40 fF on the chain where the estimates held 26 fF. The leaves stand side by side, and each stage's inputs lie 50 to 77 um across from the previous stage's outputs, so every pair needs at least twice that length. Shifting each pair of wire loads back to its estimate at slow_hot gives the sensitivity of the delay:

| Nets | Sensitivity |
|---|---|
| prep, pren (stage 4 into the comparator) | 12 ps/fF |
| stage3p, stage3n | 10 ps/fF |
| stage2p, stage2n | 6 ps/fF |
| stage1p, stage1n | 4 ps/fF |

## Attempts

core_delay at slow_hot, with the wire loads of each attempt's extraction (scripts/wire_loads.py):

| Attempt | Wiring (fF): stage1 p/n, stage2 p/n, stage3 p/n, prep/pren | core_delay |
|---|---|---|
| first cut, stages 2 and 3 mirrored top to bottom | 4.0/7.2, 8.2/10.9, 5.6/3.3, 9.4/7.7 | 8.72 ns |
| 1: the comparator mirrored, so its inputs lie level with stage 4's outputs | 4.0/7.2, 8.2/10.9, 5.6/3.3, 5.2/2.8 | 8.62 ns |
| 2: stage 3 above the bias cell and stage 4 above stage 2, both mirrored, so each stage's inputs are level with the previous outputs | 4.0/7.2, 4.5/6.9, 5.2/3.3, 5.7/3.1 | 8.58 ns |
| 3: the long runs over the cells on Metal5 instead of Metal4 | 4.1/7.0, 4.4/6.7, 4.9/3.2, 5.6/3.1 | 8.57 ns |

Attempt 3 changed the wiring by under 0.3 fF on any net and was not kept. The layout of attempt 2 stands.

## Status

core_delay stays at 8.58 ns against 8.5 ns and is listed in signoff/pending. With the sensitivities above, the layout could save another 10 to 20 ps at most, because the chain's pins are as close as cells placed side by side allow. Meeting 8.5 ns would take a faster core, for example a larger tail in stage 4, which costs supply current against current_fast (193.0 uA of 200 uA at typical).
