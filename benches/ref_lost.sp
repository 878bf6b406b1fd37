* ref_lost: reference pin at 0 V through power-up and a rail dip, then stepped to 0.80 V, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* vdd ramps from 0 V in 20 us for two detectors and in 1 us for the other two (quick), with the rail
* healthy. The rail dips to 1.03 V from 24 us to 26 us, and the reference source steps from 0 V to
* 0.80 V at 30 us.
vvdd vdd 0 pwl(0 0 20u {vdd})
vvdd_quick vdd_quick 0 pwl(0 0 1u {vdd})
vrail rail_source 0 pwl(0 1.2 24u 1.2 24.001u 1.03 26u 1.03 26.001u 1.2)
rrail rail_source rail 2
vvref vref_source 0 pwl(0 0 30u 0 30.001u 0.8)

* Each detector keeps a probe of its own supply and the end of its ramp for the measures.
.subckt lost_detector vdd rail vref_source fast_source reset ramp_end=20u
vsupply vdd supply 0
vramp_end ramp_marker 0 {ramp_end}
rvref vref_source vref 1k
iiref 0 iref 1u
rfast fast_source fast 100
creset reset 0 50f
xdut supply 0 rail vref iref fast reset polder_watch
.ends lost_detector

* The fast pin of a fast-mode detector follows its vdd, as a CMOS driver on vdd would.
xfast vdd rail vref_source vdd reset_fast lost_detector
xmicro vdd rail vref_source 0 reset_micro lost_detector
xquick_fast vdd_quick rail vref_source vdd_quick reset_quick_fast lost_detector ramp_end=1u
xquick_micro vdd_quick rail vref_source 0 reset_quick_micro lost_detector ramp_end=1u

.control
save v(vdd) v(rail) v(vref_source) v(reset_fast) v(reset_micro) v(reset_quick_fast) v(reset_quick_micro)
+ v(xfast.supply) v(xmicro.supply) v(xquick_fast.supply) v(xquick_micro.supply)
+ v(xfast.ramp_marker) v(xmicro.ramp_marker) v(xquick_fast.ramp_marker) v(xquick_micro.ramp_marker)
* The largest step is 50 ns: between the edges of the sources, which ngspice takes as breakpoints,
* the detectors sit still. The run ends 110 us after the step, about 20 us after the slowest release
* with the watch's schematic (90.2 us, slow_cold, micropower mode). The drawn watch releases later.
tran 10n 140u 0 50n
let high = v(vdd)[length(v(vdd)) - 1] / 2
set high = $&high
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let before = time[1,points-1] lt 30u

* RELEASE
* The watch waits for its slow copy of the reference, 29 us to 91 us after the step in its
* schematic. A detector's figures are printed only once it has released reset after the step.
let release_fast = -1
let release_micro = -1
let release_quick_fast = -1
let release_quick_micro = -1
meas tran release_fast when v(reset_fast)=$high fall=1 from=30u
meas tran release_micro when v(reset_micro)=$high fall=1 from=30u
meas tran release_quick_fast when v(reset_quick_fast)=$high fall=1 from=30u
meas tran release_quick_micro when v(reset_quick_micro)=$high fall=1 from=30u
compose releases values release_fast release_micro release_quick_fast release_quick_micro

let index = 0
foreach detector fast micro quick_fast quick_micro
  let supply = v(x{$detector}.supply)[1,points-1]
  let ramp = time[1,points-1] lt v(x{$detector}.ramp_marker)[0]

  * HELD TIME
  * Reset must follow vdd from 1.8 V up until the reference arrives, through the dip, as in the
  * power_up bench. The highest vdd at which it was low during the ramp is kept as well.
  let low = v(reset_$detector)[1,points-1] lt (supply / 2)
  let valid_from_v = vecmax(supply * low * ramp)
  let low_ns = floor(mean(step * (supply gt 1.8) * before * low) * (points - 1) * 1e9 + 0.5)

  let release = releases[index]
  if release gt 30u
    let release_us = (release - 30u) * 1e6
    echo "low_{$detector}_ns = $&low_ns"
    echo "release_{$detector}_us = $&release_us"
    echo "valid_from_{$detector}_v = $&valid_from_v"
  end
  let index = index + 1
end
.endc
.end
