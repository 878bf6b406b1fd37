* comparator block bench: delay, supply current and trip point in both modes
.include header.inc
.include netlist/comparator.spice
.options method=gear reltol=1e-4

vdd_fast vdd_fast 0 {vdd}
vdd_micro vdd_micro 0 {vdd}
vbench bench 0 {vdd}

* BIAS FIXTURE
* An ideal unit current into one diode-connected PMOS unit stands in for the bias cell.
ibias_fast vbp_fast 0 2u
xbias_fast vbp_fast vbp_fast bench bench sg13_hv_pmos w=2u l=2u ng=1 m=1
cbias_fast vbp_fast bench 1.5p
ibias_micro vbp_micro 0 33.3n
xbias_micro vbp_micro vbp_micro bench bench sg13_hv_pmos w=2u l=2u ng=1 m=1
cbias_micro vbp_micro bench 1.5p
ibn_fast bench vbn_fast 2u
xbn_fast vbn_fast vbn_fast 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
ibn_micro bench vbn_micro 33.3n
xbn_micro vbn_micro vbn_micro 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* INPUT COMMON MODE
* A diode carrying the stage-4 load current sets the input level, so it tracks corner and mode.
icm_fast bench cm_fast 6.6u
xcm_fast cm_fast cm_fast 0 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
icm_micro bench cm_micro 110n
xcm_micro cm_micro cm_micro 0 0 sg13_hv_nmos w=8u l=1u ng=1 m=1

* DIFFERENTIAL INPUT
vstep_fast step_fast 0 pwl(0 -0.2 10n -0.2 10.3n 0.1 30n 0.1 30.3n -0.2)
vtrim_fast diff_fast step_fast 0
ep_fast inp_fast_source 0 vol='v(cm_fast)+v(diff_fast)/2'
en_fast inn_fast_source 0 vol='v(cm_fast)-v(diff_fast)/2'
rp_fast inp_fast_source inp_fast 1k
rn_fast inn_fast_source inn_fast 1k
vstep_micro step_micro 0 pwl(0 -0.2 1u -0.2 1.0003u 0.1 2.5u 0.1 2.5003u -0.2)
vtrim_micro diff_micro step_micro 0
ep_micro inp_micro_source 0 vol='v(cm_micro)+v(diff_micro)/2'
en_micro inn_micro_source 0 vol='v(cm_micro)-v(diff_micro)/2'
rp_micro inp_micro_source inp_micro 1k
rn_micro inn_micro_source inn_micro 1k

x_fast vdd_fast 0 vbp_fast vbn_fast inp_fast inn_fast vdd_fast out_fast comparator
x_micro vdd_micro 0 vbp_micro vbn_micro inp_micro inn_micro vdd_micro out_micro comparator

* NEXT INVERTER STAND-IN
cload_fast out_fast 0 5f
cload_micro out_micro 0 5f

.control
save v(vdd_fast) v(step_fast) v(step_micro) v(out_fast) v(out_micro) i(vdd_fast) i(vdd_micro)

* FAST MODE
tran 5p 50n
let half = v(vdd_fast)[0]/2
set half = "$&half"
meas tran rise_fast trig v(step_fast) val=-0.05 rise=1 targ v(out_fast) val=$half rise=1
meas tran fall_fast trig v(step_fast) val=-0.05 fall=1 targ v(out_fast) val=$half fall=1
meas tran supply_fast_high avg i(vdd_fast) from=25n to=29.9n
meas tran supply_fast_low avg i(vdd_fast) from=45n to=49.9n
meas tran out_fast_high find v(out_fast) at=29.9n
meas tran out_fast_low find v(out_fast) at=49.9n
let delay_fast_rise_ns = rise_fast*1e9
let delay_fast_fall_ns = fall_fast*1e9
let current_fast_high_ua = -supply_fast_high*1e6
let current_fast_low_ua = -supply_fast_low*1e6
let out_fast_high_v = out_fast_high
let out_fast_low_v = out_fast_low
echo "delay_fast_rise_ns = $&delay_fast_rise_ns"
echo "delay_fast_fall_ns = $&delay_fast_fall_ns"
echo "current_fast_high_ua = $&current_fast_high_ua"
echo "current_fast_low_ua = $&current_fast_low_ua"
echo "out_fast_high_v = $&out_fast_high_v"
echo "out_fast_low_v = $&out_fast_low_v"

* MICROPOWER MODE
tran 0.2n 4u
meas tran rise_micro trig v(step_micro) val=-0.05 rise=1 targ v(out_micro) val=$half rise=1
meas tran fall_micro trig v(step_micro) val=-0.05 fall=1 targ v(out_micro) val=$half fall=1
meas tran supply_micro_high avg i(vdd_micro) from=2u to=2.49u
meas tran supply_micro_low avg i(vdd_micro) from=3.5u to=3.99u
meas tran out_micro_high find v(out_micro) at=2.49u
meas tran out_micro_low find v(out_micro) at=3.99u
let delay_micro_rise_ns = rise_micro*1e9
let delay_micro_fall_ns = fall_micro*1e9
let current_micro_high_na = -supply_micro_high*1e9
let current_micro_low_na = -supply_micro_low*1e9
let out_micro_high_v = out_micro_high
let out_micro_low_v = out_micro_low
echo "delay_micro_rise_ns = $&delay_micro_rise_ns"
echo "delay_micro_fall_ns = $&delay_micro_fall_ns"
echo "current_micro_high_na = $&current_micro_high_na"
echo "current_micro_low_na = $&current_micro_low_na"
echo "out_micro_high_v = $&out_micro_high_v"
echo "out_micro_low_v = $&out_micro_low_v"

* DC TRIP POINT
* The sweeps start from each side of the trip so that hysteresis would show as a gap.
save v(out_fast) v(out_micro)
dc vtrim_fast 0.18 0.22 0.05m
meas dc trip_fast_up when v(out_fast)=$half rise=1
set trip_fast_up = "$&trip_fast_up"
dc vtrim_fast 0.22 0.18 -0.05m
meas dc trip_fast_down when v(out_fast)=$half fall=1
set trip_fast_down = "$&trip_fast_down"
dc vtrim_micro 0.18 0.22 0.05m
meas dc trip_micro_up when v(out_micro)=$half rise=1
set trip_micro_up = "$&trip_micro_up"
dc vtrim_micro 0.22 0.18 -0.05m
meas dc trip_micro_down when v(out_micro)=$half fall=1
set trip_micro_down = "$&trip_micro_down"
let trip_fast_mv = ($trip_fast_up + $trip_fast_down)/2*1e3 - 200
let trip_micro_mv = ($trip_micro_up + $trip_micro_down)/2*1e3 - 200
let hysteresis_fast_mv = ($trip_fast_up - $trip_fast_down)*1e3
let hysteresis_micro_mv = ($trip_micro_up - $trip_micro_down)*1e3
echo "trip_fast_mv = $&trip_fast_mv"
echo "trip_micro_mv = $&trip_micro_mv"
echo "hysteresis_fast_mv = $&hysteresis_fast_mv"
echo "hysteresis_micro_mv = $&hysteresis_micro_mv"

* OFFSET ESTIMATE
* Pelgrom sigma of each device (4.5 mV um PMOS, 7 mV um NMOS), referred to the input through the gm at the trip point.
* The first-stage gain sums both sides because the load nodes are not exactly balanced at the trip.
save v(cm_fast) v(cm_micro) @n.x_fast.xm1.nsg13_hv_pmos[gm] @n.x_fast.xm2.nsg13_hv_pmos[gm] @n.x_fast.xm3.nsg13_hv_nmos[gm] @n.x_fast.xm4.nsg13_hv_nmos[gm] @n.x_fast.xm5.nsg13_hv_nmos[gm] @n.x_fast.xm6.nsg13_hv_nmos[gm] @n.x_fast.xm8.nsg13_hv_nmos[gm] @n.x_fast.xmpull.nsg13_hv_pmos[gm] @n.x_micro.xm1.nsg13_hv_pmos[gm] @n.x_micro.xm2.nsg13_hv_pmos[gm] @n.x_micro.xm3.nsg13_hv_nmos[gm] @n.x_micro.xm4.nsg13_hv_nmos[gm] @n.x_micro.xm5.nsg13_hv_nmos[gm] @n.x_micro.xm6.nsg13_hv_nmos[gm] @n.x_micro.xm8.nsg13_hv_nmos[gm] @n.x_micro.xmpull.nsg13_hv_pmos[gm]
alter vtrim_fast dc=$trip_fast_up
alter vtrim_micro dc=$trip_micro_up
op
let sigma_pair = 4.5/sqrt(16*0.5)
let sigma_diode = 7/sqrt(3*0.6)
let sigma_cross = 7/sqrt(2*0.6)
let sigma_convert = 7/sqrt(6*0.6)
let sigma_pull = 4.5/sqrt(12*2)
let first_stage_gain_fast = (@n.x_fast.xm1.nsg13_hv_pmos[gm] + @n.x_fast.xm2.nsg13_hv_pmos[gm])/(@n.x_fast.xm3.nsg13_hv_nmos[gm] + @n.x_fast.xm4.nsg13_hv_nmos[gm] - @n.x_fast.xm5.nsg13_hv_nmos[gm] - @n.x_fast.xm6.nsg13_hv_nmos[gm])
let load_fast = (@n.x_fast.xm3.nsg13_hv_nmos[gm]*sigma_diode)^2 + (@n.x_fast.xm5.nsg13_hv_nmos[gm]*sigma_cross)^2
let convert_fast = sigma_convert^2 + (@n.x_fast.xmpull.nsg13_hv_pmos[gm]/@n.x_fast.xm8.nsg13_hv_nmos[gm]*sigma_pull)^2
let offset_sigma_fast_mv = sqrt(2*(sigma_pair^2 + load_fast/@n.x_fast.xm1.nsg13_hv_pmos[gm]^2 + convert_fast/first_stage_gain_fast^2))
let first_stage_gain_micro = (@n.x_micro.xm1.nsg13_hv_pmos[gm] + @n.x_micro.xm2.nsg13_hv_pmos[gm])/(@n.x_micro.xm3.nsg13_hv_nmos[gm] + @n.x_micro.xm4.nsg13_hv_nmos[gm] - @n.x_micro.xm5.nsg13_hv_nmos[gm] - @n.x_micro.xm6.nsg13_hv_nmos[gm])
let load_micro = (@n.x_micro.xm3.nsg13_hv_nmos[gm]*sigma_diode)^2 + (@n.x_micro.xm5.nsg13_hv_nmos[gm]*sigma_cross)^2
let convert_micro = sigma_convert^2 + (@n.x_micro.xmpull.nsg13_hv_pmos[gm]/@n.x_micro.xm8.nsg13_hv_nmos[gm]*sigma_pull)^2
let offset_sigma_micro_mv = sqrt(2*(sigma_pair^2 + load_micro/@n.x_micro.xm1.nsg13_hv_pmos[gm]^2 + convert_micro/first_stage_gain_micro^2))
let input_cm_fast_v = v(cm_fast)
let input_cm_micro_v = v(cm_micro)
echo "first_stage_gain_fast = $&first_stage_gain_fast"
echo "first_stage_gain_micro = $&first_stage_gain_micro"
echo "offset_sigma_fast_mv = $&offset_sigma_fast_mv"
echo "offset_sigma_micro_mv = $&offset_sigma_micro_mv"
echo "input_cm_fast_v = $&input_cm_fast_v"
echo "input_cm_micro_v = $&input_cm_micro_v"

.endc
.end
