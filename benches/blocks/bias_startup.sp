* bias start-up bench: vbp and vbn after a 20 us vdd ramp from 0 V with iref present, both modes
.include header.inc
.include netlist/bias.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 20u {vdd})
iref_fast 0 iref_fast 1u
iref_micro 0 iref_micro 1u

* BIAS CELLS
* The fast pin of the fast cell follows vdd, as a CMOS driver on vdd would.
rfast vdd fast 100
rmicro 0 micro 100
x_fast vdd 0 iref_fast fast vbp_fast vbn_fast bias
x_micro vdd 0 iref_micro micro vbp_micro vbn_micro bias

* MEASURED UNITS AND GATE LOADS
* As in the bias bench, one unit of each kind is measured and the 84 tail and 40 bleed units are
* lumped with m, because only their gate charge matters here. The tail drains sit at vss, because
* a drain held at 1.65 V forward-biases its junction to the well while vdd is below that.
xtail_unit_fast tail_fast vbp_fast vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vtail_fast tail_fast 0 0
xbleed_unit_fast bleed_fast vbn_fast 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vbleed_fast bleed_fast 0 0.5
xtail_load_fast tail_load_fast vbp_fast vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=84
vtail_load_fast tail_load_fast 0 0
xbleed_load_fast bleed_load_fast vbn_fast 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=40
vbleed_load_fast bleed_load_fast 0 0.5

xtail_unit_micro tail_micro vbp_micro vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vtail_micro tail_micro 0 0
xbleed_unit_micro bleed_micro vbn_micro 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vbleed_micro bleed_micro 0 0.5
xtail_load_micro tail_load_micro vbp_micro vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=84
vtail_load_micro tail_load_micro 0 0
xbleed_load_micro bleed_load_micro vbn_micro 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=40
vbleed_load_micro bleed_load_micro 0 0.5

.control
save v(vdd) v(vbp_fast) v(vbn_fast) v(vbp_micro) v(vbn_micro)
+ i(vtail_fast) i(vbleed_fast) i(vtail_micro) i(vbleed_micro)
tran 50n 40u 0 20n
let points = length(time)

* SETTLING
* Settled means within 2% of the unit current at the end of the run. The time is counted from the
* end of the vdd ramp and is 0 for a unit that settled during the ramp, and the vdd at which it
* settled is printed too.
foreach mode fast micro
  let tail_$mode = i(vtail_$mode)
  let bleed_$mode = -i(vbleed_$mode)
  foreach unit tail bleed
    let current = {$unit}_$mode
    let error = abs(current / current[points-1] - 1)
    meas tran settled_{$unit}_$mode when error=0.02 cross=last
    let settled = settled_{$unit}_$mode
    meas tran settled_supply_{$unit}_$mode find v(vdd) at=$&settled
    let settle_us = max(settled - 20u, 0) * 1e6
    let settled_supply_v = settled_supply_{$unit}_$mode
    echo "{$unit}_settle_{$mode}_us = $&settle_us"
    echo "{$unit}_settled_supply_{$mode}_v = $&settled_supply_v"
  end
end

* WAVEFORMS
* For plots: time, vdd, then vbp, vbn and the tail unit current of each mode, on a 50 ns grid.
linearize v(vdd) v(vbp_fast) v(vbn_fast) tail_fast v(vbp_micro) v(vbn_micro) tail_micro
set wr_singlescale
set wr_vecnames
wrdata bias_startup.dat v(vdd) v(vbp_fast) v(vbn_fast) tail_fast v(vbp_micro) v(vbn_micro) tail_micro
.endc
.end
