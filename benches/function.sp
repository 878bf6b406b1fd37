* function: power-up, dips, recovery and mode changes against the expected reset states
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 pwl(0 0 1u {vdd} 4u {vdd} 5u 0 6u 0 7u {vdd})
vrail rail_steps 0 pwl(0 1.2 5.5u 1.2 5.501u 1.0 9.5u 1.0 9.501u 1.2
+ 11u 1.2 11.001u 1.03 11.5u 1.03 11.501u 1.2
+ 12.5u 1.2 12.501u 1.075 12.7u 1.075 12.701u 1.09
+ 22u 1.09 22.001u 1.15 31.5u 1.15 31.501u 1.2
+ 38u 1.2 38.001u 1.03 40u 1.03 40.001u 1.2
+ 45u 1.2 45.001u 1.03 45.5u 1.03 55.5u 1.12)
* Rail noise during the slow recovery: about 60 mV/us of slew against a 9 mV/us rise.
vnoise rail_source rail_steps sin(0 2m 5meg 45.5u)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 pwl(0 0 1u {vdd} 4u {vdd} 5u 0 6u 0 7u {vdd}
+ 14u {vdd} 14.0001u 0 20.5u 0 20.5001u {vdd}
+ 23.5u {vdd} 23.5001u 0 30u 0 30.0001u {vdd}
+ 31.5u {vdd} 31.5001u 0 43u 0 43.0001u {vdd})
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) v(fast) v(xdut.hyst)
tran 2n 57u 0 10n
let errors = 0
let high = vecmax(v(vdd)) / 2
set high = $&high

* CHECKPOINTS
* time and expected reset: power-up healthy, power-up low, recovery, fast dip, 1.075 V dip held
* at 1.090 V, fast pin both ways after a trip and at 1.15 V, micropower dip, noisy slow recovery
compose checkpoint values 4u 9u 10.5u 11.1u 12.0u 12.69u 13.5u 20u 21.5u 23u 30u 31u 39.5u 42u 45.2u 56.5u
compose expected   values 0  1  0     1     0     1      1     1   1     0   0   0   1     0   1     0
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

* One release only while the noisy rail rises slowly through the rising threshold
let asserted = v(reset) gt high
let points = length(asserted)
let window = (time gt 45.5u) and (time lt 56.5u)
let falls = ((asserted[1,points-1] - asserted[0,points-2]) lt 0) * window[1,points-1]
let releases = floor(mean(falls) * (points - 1) + 0.5)
if releases ne 1
  let errors = errors + 1
  echo "reset released $&releases times on the slow recovery"
end

echo "errors = $&errors"
.endc
.end
