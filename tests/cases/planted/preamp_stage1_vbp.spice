* Deliberate test bug: an ideal first stage whose offset follows vbp, 0.2 V for each volt below vdd
.subckt preamp_stage1 vdd vss vbp vbn inp inn outp outn
bp drivep vss v = 0.6 + 0.15 * tanh(10 * (v(inp) - v(inn) + 0.2 * (v(vdd) - v(vbp))))
bn driven vss v = 0.6 - 0.15 * tanh(10 * (v(inp) - v(inn) + 0.2 * (v(vdd) - v(vbp))))
rp drivep outp 1k
rn driven outn 1k
cp outp vss 50f
cn outn vss 50f
.ends preamp_stage1
