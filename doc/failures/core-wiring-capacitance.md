# Drawn core too slow on its first layout

The first layout of the preamplifier stages and the comparator passed DRC and LVS, but the core_delay row of the drawn core came out at 9.79 ns at typical and 11.30 ns at slow_hot on the extracted netlists, against 8.5 ns and against 7.68 ns on the schematic at typical. The whole detector would have missed response_fast.

## Cause

Every finger was its own generated device with its own diffusion, so each drain carried about twice the junction area of shared diffusion. Every net ran on a strap that spanned its whole row and ended on a spine along the full cell height, and the output spines passed over the pair's own well. Each stage 1 output carried about 48 fF of wiring and coupling, 17 fF of it to the common-source well, against the 5 fF that the schematic had estimated.

## Fix

The second layout draws each unit as one multi-finger device with shared diffusion, contacts only the middle of each finger, joins each diode's gate to its drain above the device, keeps signal straps short and spaced from their neighbours, and puts the comparator's decision devices beside their own spine. Each stage 1 output now carries 17 to 18 fF, and the decision node 8 fF. The comparator's decision node turned out to cost about 0.1 ns per fF, far more than any other net, found by deleting one net's extracted capacitors at a time from a copy of the slow_hot deck. core_delay is now 6.67 to 8.48 ns over the corners, and response_fast 8.68 ns at slow_hot on the extracted core. The layout notes list every step with its figure.
