* Deliberate test bug: ideal first stage whose offset follows the supply, -5 mV at the input for 50 mV of supply deviation either way
.subckt preamp_stage1 vdd vss vbp vbn inp inn outp outn
bp drivep vss v = 0.6 + 0.15 * tanh(10 * (v(inp) - v(inn) + -0.1 * abs(v(vdd) - 3.3)))
bn driven vss v = 0.6 - 0.15 * tanh(10 * (v(inp) - v(inn) + -0.1 * abs(v(vdd) - 3.3)))
rp drivep outp 1k
rn driven outn 1k
cp outp vss 50f
cn outn vss 50f
.ends preamp_stage1
