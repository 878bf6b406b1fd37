# Model time constants at the hot corners

The first model bench took each stage's time constant from the group delay of its ac response at 1 kHz, and the decision node's rate from its DC gain over its time constant. At typical and slow_cold the model's fast-mode response was within 7% of the whole detector. At slow_hot and fast_hot the bench failed, because stage 1 came out with a time constant of -0.22 ns and -0.67 ns. Over temperature at typical process the bench ran, but the fast-mode response was 85% long at -15 C and 94% long at 105 C.

## Cause

A slow pole-zero pair near 0.5 MHz gives every stage a phase lead of about 1% at low frequency, which swamps the nanosecond group delay at 1 kHz. The decision node has a similar pair from the cascode's bias at some temperatures, which bends its DC gain by up to a factor of 8 without changing its rate above its own pole.

## Fix

Each stage's time constant is now 1/(2 pi f) at the frequency where its phase lag reaches 45 degrees, which lies well above the pair, and the decision node's rate is the largest 2 pi f |gain| below the comparator stage's pole, where the node integrates. The response error is now 5.1 to 6.0% at the four corners and 5.2 to 5.6% at -15 C and 105 C.

A second fault showed under mismatch. In two of ten samples at -40 C in micropower mode, reset rose about 15 ns before the decision node had fallen to its DC trip level, so the output lag came out negative and the bench stopped. The step was first moved into the core's own deck, so that it runs on the same instance as the DC sweep, which left the lag at -14.98 ns. The output stage of those samples switches on the step while the decision node is still about 0.16 V above its DC trip level. The model now accepts a negative lag.
