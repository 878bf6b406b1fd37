* preamp: four limiting stages, gain sqrt(e) each

.subckt preamp vdd vss vbp vbn inp inn outp outn
x1 vdd vss vbp vbn inp inn stage1p stage1n preamp_stage1
x2 vdd vss vbp vbn stage1p stage1n stage2p stage2n preamp_stage2
x3 vdd vss vbp vbn stage2p stage2n stage3p stage3n preamp_stage3
x4 vdd vss vbp vbn stage3p stage3n outp outn preamp_stage4

* WIRE LOADS
* Wiring between the blocks in the drawn top cell: its extracted capacitance on each net less the
* extracted leaves' own on their ports (signoff run signoff/ip.toml --only pex at ca9d513 and
* signoff/core.toml's leaf netlists at 0e87e74, scripts/wire_loads.py).
xw1p stage1p vss cparasitic c=4.0f
xw1n stage1n vss cparasitic c=7.2f
xw2p stage2p vss cparasitic c=4.5f
xw2n stage2n vss cparasitic c=6.9f
xw3p stage3p vss cparasitic c=5.2f
xw3n stage3n vss cparasitic c=3.3f
.ends preamp
