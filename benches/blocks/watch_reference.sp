* watch_reference block bench: time with the permit granted while ref is below the tap, for slow and late references
.include header.inc
.include netlist/watch.spice
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-11

* CASE FIXTURE
* One watch with its own 1 uA iref diode, vref through 1 kOhm, and a copy of the reference filter
* (16 units, 2.1 pF and the stage 1 gates as 0.3 pF) whose node stands in for ref.
.subckt case vdd vref_source ok ref
rvref vref_source vref 1k
iiref 0 iref 1u
xdiode iref iref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xwatch vdd 0 iref vref ok watch
cok ok 0 10f
xfilter vref ref 0 rhigh w=0.5u l=492.5u m=1 b=0
cfilter ref 0 2.4p
.ends case

* CASES
* Late references rise from 0 V to 0.8 V in 100 us, 300 us and 1 ms, with the rail at 1.05 V after a
* trip (tap 0.7636 V with the switch closed). Lost references fall from 0.8 V to 0 V in 10 us, 100 us and
* 1 ms, with the rail at 1.075 V after a trip (tap 0.7818 V). The last case steps vref up 0.5 us after a
* 1 us vdd ramp, rail at 1.05 V.
vdd vdd 0 {vdd}
vlate_100u late_100u 0 pwl(0 0 10u 0 110u 0.8)
xlate_100u vdd late_100u ok_late_100u ref_late_100u case
vlate_300u late_300u 0 pwl(0 0 10u 0 310u 0.8)
xlate_300u vdd late_300u ok_late_300u ref_late_300u case
vlate_1m late_1m 0 pwl(0 0 10u 0 1010u 0.8)
xlate_1m vdd late_1m ok_late_1m ref_late_1m case
vlost_10u lost_10u 0 pwl(0 0.8 100u 0.8 110u 0)
xlost_10u vdd lost_10u ok_lost_10u ref_lost_10u case
vlost_100u lost_100u 0 pwl(0 0.8 100u 0.8 200u 0)
xlost_100u vdd lost_100u ok_lost_100u ref_lost_100u case
vlost_1m lost_1m 0 pwl(0 0.8 100u 0.8 1100u 0)
xlost_1m vdd lost_1m ok_lost_1m ref_lost_1m case
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
vbehind behind 0 pwl(0 0 1.5u 0 1.501u 0.8)
xbehind vdd_ramp behind ok_behind ref_behind case

.control
save v(vdd) v(ok_late_100u) v(ok_late_300u) v(ok_late_1m) v(ok_lost_10u) v(ok_lost_100u) v(ok_lost_1m) v(ok_behind)
+ v(ref_late_100u) v(ref_late_300u) v(ref_late_1m) v(ref_lost_10u) v(ref_lost_100u) v(ref_lost_1m) v(ref_behind)
tran 20n 1150u 0 200n
let half = v(vdd)[0] / 2
let points = length(time)
let step = time[1,points-1] - time[0,points-2]

* PERMIT BELOW THE TAP
foreach case late_100u late_300u late_1m behind
  let bad = (v(ok_$case)[1,points-1] gt half) * (v(ref_$case)[1,points-1] lt 0.7636)
  let bad_us = mean(step * bad) * (points - 1) * 1e6
  echo "bad_{$case}_us = $&bad_us"
end
foreach case lost_10u lost_100u lost_1m
  let bad = (v(ok_$case)[1,points-1] gt half) * (v(ref_$case)[1,points-1] lt 0.7818)
  let bad_us = mean(step * bad) * (points - 1) * 1e6
  echo "bad_{$case}_us = $&bad_us"
end
.endc
.end
