* rising_release: release level on a rail ramp from 0 V to 1.32 V in 20 us against the falling threshold, fast mode
.include ../spice/polder_watch.spice

* FIXTURE
* The sweep moves vrail and the ramp rides on vramp, which sits at 0 V during the sweep.
vvdd vdd 0 {vdd}
vrail rail_level 0 0
vramp rail_source rail_level pwl(0 0 2u 0 22u 1.32)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd)

* FALLING THRESHOLD
dc vrail 1.13 1.05 -0.2m
let half = v(vdd)[0] / 2
set half = $&half
let falling_level = -1
meas dc falling_level find v(rail) when v(reset)=$half rise=1

* RAMP
tran 5n 24u 0 20n
let release_time = -1
meas tran release_time when v(reset)=$half fall=1
meas tran release_level find v(rail) when v(reset)=$half fall=1

* A failed measure keeps the value it had, so the markers set above tell a miss from a crossing.
if dc1.falling_level gt 0 and release_time gt 2u
  let falling_v = dc1.falling_level
  let release_v = release_level
  let release_margin_mv = (release_v - falling_v) * 1000
  echo "falling_v = $&falling_v"
  echo "release_v = $&release_v"
  echo "release_margin_mv = $&release_margin_mv"
end
.endc
.end
