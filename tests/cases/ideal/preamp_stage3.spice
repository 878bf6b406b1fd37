* Ideal limiting stage for bench tests, with 50 ps of output time constant
.subckt preamp_stage3 vdd vss vbp vbn inp inn outp outn
bp drivep vss v = 0.6 + 0.15 * tanh(10 * (v(inp) - v(inn)))
bn driven vss v = 0.6 - 0.15 * tanh(10 * (v(inp) - v(inn)))
rp drivep outp 1k
rn driven outn 1k
cp outp vss 50f
cn outn vss 50f
.ends preamp_stage3
