* Bias for bench tests with its modes swapped: tail 30 nA and bleed 25 nA while fast is high, 2.0 uA and 1.6 uA while it is low
.subckt bias vdd vss iref fast vbp vbn
rreference iref vss 800k
bmode mode vss v = 0.5 - 0.5 * tanh(20 * (v(fast) - 0.5 * v(vdd)))

* TAIL REPLICA
* A copy of the bench's tail unit carries the set current, and vbp is moved until the copy's drain
* sits at the unit's 1.65 V, so the unit carries the same current. The capacitor keeps the loop stable.
xtail tail vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
btail tail vss i = 30n + (2u - 30n) * v(mode)
ctail tail vss 1p
bvbp vbp vss v = v(vdd) * (0.5 + 0.5 * tanh(100 * (v(tail) - 1.65)))

* BLEED REPLICA
xbleed bleed vbn vss vss sg13_hv_nmos w=2u l=2u ng=1
bbleed vdd bleed i = 25n + (1.6u - 25n) * v(mode)
cbleed bleed vss 1p
bvbn vbn vss v = v(vdd) * (0.5 + 0.5 * tanh(100 * (v(bleed) - 0.5)))
.ends bias
