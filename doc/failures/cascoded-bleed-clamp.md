# Cascoded bleed as the swing clamp

The plan clamped each stage output with a cascode on the bleed sink, its gate 0.15 V below a replica of the balanced output. One stage in micropower mode at typical passed 6.0 nA of bleed instead of 182 nA, and its gain fell from 1.68 to 1.00.

## Cause

The cascode source has no room below its gate. The bleed device falls into triode and the cascode, at the diode's size, passes about 1/66 of the diode current, so the bleed that sets the gain is lost at balance.

## Fix

The cascode was removed. One NMOS across the two outputs of each stage, with its gate one level-shift V_GS above a replica output, now supplies the weak side's bleed from the strong side. The stage testbench shows gains of 1.64 to 1.71 in both modes at every corner (see the preamplifier note).
