* ref_drop: reference pin falling to 0 V while reset is asserted by a low rail, and on a healthy rail, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* The rail steps from 1.2 V to 1.075 V at 2 us with a 1 ns edge, and the reference source falls
* from 0.80 V to 0 V in 10 ns at 5 us and stays there. Two more detectors keep the rail at 1.2 V and
* time the watch alone, from the reference source crossing 0.4 V to reset at vdd/2.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.2 2u 1.2 2.001u 1.075)
rrail rail_source rail 2
vvref vref_source 0 pwl(0 0.8 5u 0.8 5.01u 0)
rvref_fast vref_source vref_fast 1k
rvref_micro vref_source vref_micro 1k
iiref_fast 0 iref_fast 1u
iiref_micro 0 iref_micro 1u
rfast vdd fast 100
rmicro 0 micro 100
creset_fast reset_fast 0 50f
creset_micro reset_micro 0 50f
xfast vdd 0 rail vref_fast iref_fast fast reset_fast polder_watch
xmicro vdd 0 rail vref_micro iref_micro micro reset_micro polder_watch
vhealthy healthy 0 1.2
rvref_healthy_fast vref_source vref_healthy_fast 1k
rvref_healthy_micro vref_source vref_healthy_micro 1k
iiref_healthy_fast 0 iref_healthy_fast 1u
iiref_healthy_micro 0 iref_healthy_micro 1u
creset_healthy_fast reset_healthy_fast 0 50f
creset_healthy_micro reset_healthy_micro 0 50f
xhealthy_fast vdd 0 healthy vref_healthy_fast iref_healthy_fast fast reset_healthy_fast polder_watch
xhealthy_micro vdd 0 healthy vref_healthy_micro iref_healthy_micro micro reset_healthy_micro polder_watch

.control
save v(vdd) v(rail) v(vref_source) v(reset_fast) v(reset_micro) v(xfast.watch_ok) v(xmicro.watch_ok) v(reset_healthy_fast) v(reset_healthy_micro)
tran 2n 12u 0 10n
let half = v(vdd)[0] / 2
set half = $&half

* TRIP
* Reset must be released at 1.9 us and trip on the rail step.
meas tran before_fast find v(reset_fast) at=1.9u
meas tran before_micro find v(reset_micro) at=1.9u
let trip_fast = -1
let trip_micro = -1
meas tran trip_fast when v(reset_fast)=$half rise=1 from=1.9u
meas tran trip_micro when v(reset_micro)=$half rise=1 from=1.9u
let tripped_fast = (before_fast lt $half) and (trip_fast gt 1.9u)
let tripped_micro = (before_micro lt $half) and (trip_micro gt 1.9u)

* LOW TIME
* Reset must stay asserted from 1 us after the trip to the end, while the reference falls away.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let low_fast = v(reset_fast)[1,points-1] lt $half
let low_micro = v(reset_micro)[1,points-1] lt $half
let after_fast = time[1,points-1] gt (trip_fast + 1u)
let after_micro = time[1,points-1] gt (trip_micro + 1u)
let low_fast_ns = floor(mean(step * after_fast * low_fast) * (points - 1) * 1e9 + 0.5)
let low_micro_ns = floor(mean(step * after_micro * low_micro) * (points - 1) * 1e9 + 0.5)
let low_ns = low_fast_ns + low_micro_ns
if tripped_fast
  let trip_fast_ns = (trip_fast - 2u) * 1e9
  echo "trip_fast_ns = $&trip_fast_ns"
  echo "low_fast_ns = $&low_fast_ns"
end
if tripped_micro
  let trip_micro_ns = (trip_micro - 2u) * 1e9
  echo "trip_micro_ns = $&trip_micro_ns"
  echo "low_micro_ns = $&low_micro_ns"
end
if tripped_fast and tripped_micro
  echo "low_ns = $&low_ns"
end

* WATCH RESPONSE ON A HEALTHY RAIL
* Timed from the reference source crossing 0.4 V at 5.005 us. Printed only for a detector whose reset
* was released before the reference fell and rose after it, so that no measure here can fail.
meas tran released_fast find v(reset_healthy_fast) at=4.9u
meas tran released_micro find v(reset_healthy_micro) at=4.9u
meas tran top_fast max v(reset_healthy_fast) from=5u to=12u
meas tran top_micro max v(reset_healthy_micro) from=5u to=12u
if released_fast lt $half and top_fast gt $half
  meas tran assert_fast when v(reset_healthy_fast)=$half rise=1 from=5u
  let assert_fast_ns = (assert_fast - 5.005u) * 1e9
  echo "assert_fast_ns = $&assert_fast_ns"
end
if released_micro lt $half and top_micro gt $half
  meas tran assert_micro when v(reset_healthy_micro)=$half rise=1 from=5u
  let assert_micro_ns = (assert_micro - 5.005u) * 1e9
  echo "assert_micro_ns = $&assert_micro_ns"
end
.endc
.end
