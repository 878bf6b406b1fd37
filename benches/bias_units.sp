* bias_units: tail and bleed unit currents of the bias cell in each mode

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* FAST PIN
* High from the start, low at 20 us, with the 100 ohm and 100 ps edge of the sign-off benches.
vfast fast_source 0 pwl(0 {vdd} 20u {vdd} 20.0001u 0)
rfast fast_source fast 100

xdut vdd 0 iref fast vbp vbn bias

* UNITS
* One tail unit and one bleed unit, with their drains held where a stage holds them.
xtail tail_drain vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
vtail tail_drain 0 1.65
xbleed bleed_drain vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
vbleed bleed_drain 0 0.5

.control
save i(vtail) i(vbleed)
tran 5n 40u
let tail = i(vtail)
let bleed = -i(vbleed)

* The micropower figures are taken 18 us after the pin edge, because vbp falls slowly on its
* decoupling capacitor with the 67 nA leg.
meas tran tail_fast avg tail from=18u to=20u
meas tran bleed_fast avg bleed from=18u to=20u
meas tran tail_micro avg tail from=38u to=40u
meas tran bleed_micro avg bleed from=38u to=40u

let tail_unit_fast_ua = tail_fast*1e6
let bleed_unit_fast_ua = bleed_fast*1e6
let tail_unit_micro_na = tail_micro*1e9
let bleed_unit_micro_na = bleed_micro*1e9
let tail_ratio = tail_fast/tail_micro
let bleed_ratio = bleed_fast/bleed_micro
echo "tail_unit_fast_ua = $&tail_unit_fast_ua"
echo "bleed_unit_fast_ua = $&bleed_unit_fast_ua"
echo "tail_unit_micro_na = $&tail_unit_micro_na"
echo "bleed_unit_micro_na = $&bleed_unit_micro_na"
echo "tail_ratio = $&tail_ratio"
echo "bleed_ratio = $&bleed_ratio"
.endc
.end
