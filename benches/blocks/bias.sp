* bias block bench: unit currents, mode settling and start-up
.include header.inc
.include netlist/bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 5u {vdd})
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* FAST PIN
* High from power-up, low at 12 us, high again at 40 us.
vfast fast_source 0 pwl(0 0 5u {vdd} 12u {vdd} 12.0001u 0 40u 0 40.0001u {vdd})
rfast fast_source fast 100

x1 vdd 0 iref fast vbp vbn bias

* MEASURED UNITS
xtail_unit tail_drain vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vtail_drain tail_drain 0 1.65
xbleed_unit bleed_drain vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vbleed_drain bleed_drain 0 0.5

* GATE LOADS
* The 84 tail units and 40 bleed units are lumped with m because only their gate charge matters here.
xtail_load tail_load_drain vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=84
vtail_load tail_load_drain 0 1.65
xbleed_load bleed_load_drain vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=40
vbleed_load bleed_load_drain 0 0.5

.control
save v(vbp) v(vbn) i(vtail_drain) i(vbleed_drain) @n.x1.xsfast.nsg13_hv_nmos[ids] @n.x1.xsmicro.nsg13_hv_nmos[ids] @n.x1.xmvbp.nsg13_hv_pmos[ids]
tran 2n 46u
let tail = i(vtail_drain)
let bleed = -i(vbleed_drain)
let fast_leg = @n.x1.xsfast.nsg13_hv_nmos[ids]
let micro_leg = @n.x1.xsmicro.nsg13_hv_nmos[ids]
let vbp_diode = @n.x1.xmvbp.nsg13_hv_pmos[ids]

* CURRENTS IN EACH MODE
meas tran tail_fast find tail at=11.9u
meas tran bleed_fast find bleed at=11.9u
meas tran tail_micro find tail at=39.9u
meas tran bleed_micro find bleed at=39.9u
meas tran tail_fast_again find tail at=45.9u
meas tran off_leg_leak find fast_leg at=39.9u
meas tran micro_leg_on find micro_leg at=39.9u
meas tran vbp_diode_micro find vbp_diode at=39.9u
let tail_unit_fast_ua = tail_fast*1e6
let tail_unit_micro_na = tail_micro*1e9
let bleed_unit_fast_ua = bleed_fast*1e6
let bleed_unit_micro_na = bleed_micro*1e9
let tail_ratio = tail_fast/tail_micro
let bleed_ratio = bleed_fast/bleed_micro
let off_leg_leak_pa = off_leg_leak*1e12
let vbp_extra_micro_na = (vbp_diode_micro - micro_leg_on)*1e9
let tail_fast_repeat_ua = tail_fast_again*1e6

* START-UP
meas tran tail_up when tail={0.9*tail_fast} rise=1
meas tran bleed_up when bleed={0.9*bleed_fast} rise=1
let tail_startup_us = tail_up*1e6
let bleed_startup_us = bleed_up*1e6

* SETTLING
* Settled means within 2% of the final unit current, timed from the fast pin edge.
let tail_error_micro = abs(tail/tail_micro - 1)
let bleed_error_micro = abs(bleed/bleed_micro - 1)
let tail_error_fast = abs(tail/tail_fast_again - 1)
let bleed_error_fast = abs(bleed/tail_fast_again*tail_fast/bleed_fast - 1)
meas tran tail_micro_end when tail_error_micro=0.02 cross=last from=12u to=39.9u
meas tran bleed_micro_end when bleed_error_micro=0.02 cross=last from=12u to=39.9u
meas tran tail_fast_end when tail_error_fast=0.02 cross=last from=40u to=45.9u
meas tran bleed_fast_end when bleed_error_fast=0.02 cross=last from=40u to=45.9u
let vbp_settle_to_micro_us = (tail_micro_end - 12u)*1e6
let vbn_settle_to_micro_us = (bleed_micro_end - 12u)*1e6
let vbp_settle_to_fast_ns = (tail_fast_end - 40u)*1e9
let vbn_settle_to_fast_ns = (bleed_fast_end - 40u)*1e9

echo "tail_unit_fast_ua = $&tail_unit_fast_ua"
echo "tail_unit_micro_na = $&tail_unit_micro_na"
echo "bleed_unit_fast_ua = $&bleed_unit_fast_ua"
echo "bleed_unit_micro_na = $&bleed_unit_micro_na"
echo "tail_ratio = $&tail_ratio"
echo "bleed_ratio = $&bleed_ratio"
echo "tail_fast_repeat_ua = $&tail_fast_repeat_ua"
echo "off_leg_leak_pa = $&off_leg_leak_pa"
echo "vbp_extra_micro_na = $&vbp_extra_micro_na"
echo "tail_startup_us = $&tail_startup_us"
echo "bleed_startup_us = $&bleed_startup_us"
echo "vbp_settle_to_micro_us = $&vbp_settle_to_micro_us"
echo "vbn_settle_to_micro_us = $&vbn_settle_to_micro_us"
echo "vbp_settle_to_fast_ns = $&vbp_settle_to_fast_ns"
echo "vbn_settle_to_fast_ns = $&vbn_settle_to_fast_ns"
.endc
.end
