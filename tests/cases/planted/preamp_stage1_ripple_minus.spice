* Deliberate test bug: ideal first stage whose offset follows the supply ripple, -5 mV at the input for 50 mV of supply deviation either way
.subckt preamp_stage1 vdd vss vbp vbn inp inn outp outn
* The deviation is smoothed over 5 ns so that the offset does not vanish at each ripple edge.
bdeviation deviation vss v = abs(v(vdd) - 3.3)
rdeviation deviation smoothed 5k
cdeviation smoothed vss 1p
bp drivep vss v = 0.6 + 0.15 * tanh(10 * (v(inp) - v(inn) - 0.1 * v(smoothed)))
bn driven vss v = 0.6 - 0.15 * tanh(10 * (v(inp) - v(inn) - 0.1 * v(smoothed)))
rp drivep outp 1k
rn driven outn 1k
cp outp vss 50f
cn outn vss 50f
.ends preamp_stage1
