# Clamp too weak for a fully switched stage

The first NMOS clamp used a narrow clamp device with a short level-shift device. It held the weak-side diode on at 100 mV input in fast mode, but at the 1.15 V hold level stage 3 and stage 4 outputs fell to 0.29 V and 0.06 V, and the chain took 7.0 ns at typical.

## Cause

Once a stage is fully switched, the clamp must carry the whole bleed of the weak side. The narrow device needed more gate drive than the level shift gave it, so the output kept falling until the bleed left saturation.

## Fix

The clamp and level-shift devices were widened by the same factor, which keeps the clamp off at balance and lets it carry the full bleed near the common mode. With the wider devices and shorter diodes in stages 2 to 4, the chain delay is 4.35 ns at typical and 5.06 ns at slow_hot.
