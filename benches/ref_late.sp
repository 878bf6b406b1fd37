* ref_late: reference arriving late while the rail is low, as a step and as a slow ramp, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* The rail sits at 1.05 V, below the threshold, until 230 us and then rises to 1.2 V. The reference
* source steps from 0 V to 0.80 V at 5 us for two detectors, and ramps from 0 V at 5 us to 0.80 V
* at 105 us for the other two. The rail's corner at 1 us puts a time point at the start of the
* low-time window, which the 50 ns steps would otherwise overrun.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.05 1u 1.05 230u 1.05 230.001u 1.2)
rrail rail_source rail 2
vvref_step vref_step 0 pwl(0 0 5u 0 5.001u 0.8)
vvref_ramp vref_ramp 0 pwl(0 0 5u 0 105u 0.8)
vfast fast_source 0 {vdd}

.subckt late_detector vdd rail vref_source fast_source reset
rvref vref_source vref 1k
iiref 0 iref 1u
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch
.ends late_detector

xstep_fast vdd rail vref_step fast_source reset_step_fast late_detector
xstep_micro vdd rail vref_step 0 reset_step_micro late_detector
xramp_fast vdd rail vref_ramp fast_source reset_ramp_fast late_detector
xramp_micro vdd rail vref_ramp 0 reset_ramp_micro late_detector

.control
save v(vdd) v(rail) v(vref_step) v(vref_ramp) v(reset_step_fast) v(reset_step_micro) v(reset_ramp_fast) v(reset_ramp_micro)
* The largest step is 50 ns because nothing switches for most of the run. The edges at 5 us and
* 230 us are breakpoints of the sources, where ngspice cuts the step on its own.
tran 10n 240u 0 50n
let half = v(vdd)[0] / 2
set half = $&half

* LOW TIME
* Reset must stay asserted from 1 us until the rail rises, however the reference arrives.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let window = (time[1,points-1] gt 1u) * (time[1,points-1] lt 230u)
foreach detector step_fast step_micro ramp_fast ramp_micro
  let low = v(reset_$detector)[1,points-1] lt $half
  let low_{$detector}_ns = floor(mean(step * window * low) * (points - 1) * 1e9 + 0.5)
end
let low_ns = low_step_fast_ns + low_step_micro_ns + low_ramp_fast_ns + low_ramp_micro_ns

* RELEASE
* Nothing is printed unless every detector releases reset once the rail has risen.
let release_step_fast = -1
let release_step_micro = -1
let release_ramp_fast = -1
let release_ramp_micro = -1
meas tran release_step_fast when v(reset_step_fast)=$half fall=1 from=230u
meas tran release_step_micro when v(reset_step_micro)=$half fall=1 from=230u
meas tran release_ramp_fast when v(reset_ramp_fast)=$half fall=1 from=230u
meas tran release_ramp_micro when v(reset_ramp_micro)=$half fall=1 from=230u
if release_step_fast gt 230u and release_step_micro gt 230u and release_ramp_fast gt 230u and release_ramp_micro gt 230u
  echo "low_step_fast_ns = $&low_step_fast_ns"
  echo "low_step_micro_ns = $&low_step_micro_ns"
  echo "low_ramp_fast_ns = $&low_ramp_fast_ns"
  echo "low_ramp_micro_ns = $&low_ramp_micro_ns"
  echo "low_ns = $&low_ns"
end
.endc
.end
