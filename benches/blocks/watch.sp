* watch block bench: watch level, supply current, response to a lost, late or interrupted reference, power-up
.include header.inc
.include netlist/watch.spice
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-11

* IREF FIXTURE
* Each copy has its own 1 uA into an iref diode of the bias cell's size.
.subckt iref_source node
iref 0 node 1u
xdiode node node 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends iref_source

* DC COPY
vdd_dc vdd_dc 0 {vdd}
vref_dc vref_dc_source 0 0.8
rref_dc vref_dc_source vref_dc 1k
xiref_dc iref_dc iref_source
xdc vdd_dc 0 iref_dc vref_dc ok_dc watch
cok_dc ok_dc 0 10f

* TRANSIENT COPIES
* lost: vref falls to 0 V in 10 ns at 20 us. late: vref steps from 0 V to 0.8 V at 5 us, and a copy of
* the reference filter (16 units, 2.1 pF and the stage 1 gates) shows how far ref has settled.
* outage: vref falls to 0 V for 200 ns at 60 us. powerup: vdd from 0 V in 1 us, with vref present and absent;
* with vref present the permit must come and then hold.
vdd vdd 0 {vdd}
vref_lost vref_lost_source 0 pwl(0 0.8 20u 0.8 20.01u 0)
rref_lost vref_lost_source vref_lost 1k
xiref_lost iref_lost iref_source
xlost vdd 0 iref_lost vref_lost ok_lost watch
cok_lost ok_lost 0 10f
vref_late vref_late_source 0 pwl(0 0 5u 0 5.001u 0.8)
rref_late vref_late_source vref_late 1k
xiref_late iref_late iref_source
xlate vdd 0 iref_late vref_late ok_late watch
cok_late ok_late 0 10f
xfilter vref_late ref_copy 0 rhigh w=0.5u l=492.5u m=1 b=0
cfilter ref_copy 0 2.4p
vref_outage vref_outage_source 0 pwl(0 0.8 60u 0.8 60.01u 0 60.2u 0 60.21u 0.8)
rref_outage vref_outage_source vref_outage 1k
xiref_outage iref_outage iref_source
xoutage vdd 0 iref_outage vref_outage ok_outage watch
cok_outage ok_outage 0 10f
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
vref_up vref_up_source 0 0.8
rref_up vref_up_source vref_up 1k
xiref_up iref_up iref_source
xup vdd_ramp 0 iref_up vref_up ok_up watch
cok_up ok_up 0 10f
rref_none 0 vref_none 1k
xiref_none iref_none iref_source
xnone vdd_ramp 0 iref_none vref_none ok_none watch
cok_none ok_none 0 10f

.control
* DC
op
let supply_na = -i(vdd_dc) * 1e9
echo "supply_na = $&supply_na"
let half = v(vdd_dc) / 2
set half = "$&half"
dc vref_dc 0.8 0.4 -0.0005
meas dc level_v when v(ok_dc)=$half fall=1
meas dc pin_level_v when v(xdc.pin_ok)=$half fall=1
let level_ratio = level_v / v(vdd_dc)[0]
echo "level_ratio = $&level_ratio"

* TRANSIENTS
save v(vdd) v(vdd_ramp) v(vref_lost) v(ok_lost) v(ok_late) v(ref_copy) v(ok_outage) v(ok_up) v(ok_none) v(xoutage.slow)
tran 5n 200u 0 20n
meas tran lost_ns trig v(vref_lost) val=0.4 fall=1 targ v(ok_lost) val=$half fall=1
let lost_ns = lost_ns * 1e9
meas tran late_permit when v(ok_late)=$half rise=1
meas tran late_ref find v(ref_copy) at=late_permit
let late_us = (late_permit - 5u) * 1e6
let late_ref_short_mv = (0.8 - late_ref) * 1e3
meas tran outage_fall when v(ok_outage)=$half fall=1
meas tran outage_permit when v(ok_outage)=$half rise=1 from=60u
meas tran outage_slow min v(xoutage.slow) from=60u to=61u
let outage_us = (outage_permit - 60.2u) * 1e6
meas tran power_up_permit when v(ok_up)=$half rise=1
meas tran power_up_lowest_v min v(ok_up) from=2u to=200u
let power_up_us = power_up_permit * 1e6
meas tran absent_peak_v max v(ok_none) from=0.2u to=200u
echo "lost_ns = $&lost_ns"
echo "late_us = $&late_us"
echo "late_ref_short_mv = $&late_ref_short_mv"
echo "outage_us = $&outage_us"
echo "outage_slow_v = $&outage_slow"
echo "power_up_us = $&power_up_us"
.endc
.end
