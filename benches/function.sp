* function: power-up, dips, recovery and mode changes against the expected reset states
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 pwl(0 0 1u {vdd} 4u {vdd} 5u 0 6u 0 7u {vdd})
vrail rail_steps 0 pwl(0 1.2 5.5u 1.2 5.501u 1.0 9.5u 1.0 9.501u 1.2
+ 11u 1.2 11.001u 1.03 11.5u 1.03 11.501u 1.2 12.5u 1.2 12.501u 1.15
+ 19u 1.15 19.001u 1.063 20u 1.063 20.001u 1.2
+ 24u 1.2 24.001u 1.075 24.2u 1.075 24.201u 1.09 32u 1.09 32.001u 1.2
+ 42u 1.2 42.001u 1.03 44u 1.03 44.001u 1.2
+ 47u 1.2 47.001u 1.03 47.5u 1.03 57.5u 1.12)
* Rail noise during the slow recovery: about 60 mV/us of slew against a 9 mV/us rise.
vnoise rail_source rail_steps sin(0 2m 5meg 47.5u)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 pwl(0 0 1u {vdd} 4u {vdd} 5u 0 6u 0 7u {vdd}
+ 14u {vdd} 14.001u 0 17u 0 17.001u {vdd}
+ 26u {vdd} 26.001u 0 29u 0 29.001u {vdd}
+ 34u {vdd} 34.001u 0 44.5u 0 44.501u {vdd})
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) v(fast) v(xdut.xbias.fastb) v(xdut.xcore.xcomparator.decision)
+ v(xdut.decision) v(xdut.xdriver.first) v(xdut.hyst) v(xdut.hystb)
tran 2n 59u 0 10n
let errors = 0
let high = vecmax(v(vdd)) / 2
set high = $&high

* CHECKPOINTS
* power-up healthy and low, recovery, fast dip, fast pin both ways at 1.15 V, a 1.063 V dip
* 2 us after fast rises, the 1.075 V dip held at 1.090 V, fast pin both ways after that trip,
* micropower dip, noisy slow recovery in fast mode
compose checkpoint values 4u 9u 10.5u 11.1u 12u 16u 18.9u 19.9u 21u 24.19u 25u 28u 31u 33u 43.5u 45.5u 47.2u 58.5u
compose expected   values 0  1  0     1     0   0   0     1     0   1      1   1   1   0   1     0     1     0
let index = 0
while index < length(checkpoint)
  let at = checkpoint[index]
  meas tran level find v(reset) at=$&at
  let state = level gt high
  if state ne expected[index]
    let errors = errors + 1
    echo "miss at $&at s: reset $&level V"
  end
  let index = index + 1
end

* RELEASES ON THE SLOW RECOVERY
let asserted = v(reset) gt high
let points = length(asserted)
let window = (time gt 47.5u) and (time lt 58.5u)
let falls = ((asserted[1,points-1] - asserted[0,points-2]) lt 0) * window[1,points-1]
let releases = floor(mean(falls) * (points - 1) + 0.5)
if releases ne 1
  let errors = errors + 1
  echo "reset released $&releases times on the slow recovery"
end

* LARGEST GATE VOLTAGE
* Full-swing gates see either rail as their source, so take both differences.
let vgs_max_v = 0
foreach gate fast xdut.xbias.fastb xdut.xcore.xcomparator.decision xdut.decision xdut.xdriver.first xdut.hyst xdut.hystb
  let to_vss = vecmax(v($gate))
  let to_vdd = vecmax(v(vdd) - v($gate))
  let vgs_max_v = max(vgs_max_v, max(to_vss, to_vdd))
end

echo "errors = $&errors"
echo "vgs_max_v = $&vgs_max_v"
.endc
.end
