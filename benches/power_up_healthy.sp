* power_up_healthy: vdd ramped up from 0 V with the rail healthy at 1.2 V, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* One detector in each mode. The fast pin of the fast one follows vdd, as in the power_up bench.
vvdd vdd 0 pwl(0 0 20u {vdd})
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 0.8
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

.control
save v(vdd) v(reset_fast) v(reset_micro)
tran 5n 30u 0 20n
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let half = v(vdd) / 2
meas tran supply_valid when v(vdd)=3.0 rise=1

foreach mode fast micro
  * RELEASE
  * The last fall of reset through vdd/2 is the release, and reset must still be low at the end.
  let margin = v(reset_$mode) - half
  let release_$mode = -1
  meas tran release_$mode when margin=0 fall=last
  let release = release_$mode

  * FIRST ASSERTION
  * Near 0 V of vdd, reset and vdd/2 differ by noise, so the first assertion is sought above 0.5 V.
  let held = (margin gt 0) * (v(vdd) gt 0.5)
  let first_$mode = -1
  meas tran first_$mode when held=0.5 rise=1
  let first = first_$mode
  let final = margin[points-1]
  if first gt 0 and release gt first and final lt 0
    meas tran first_supply_$mode find v(vdd) at=$&first
    meas tran release_supply_$mode find v(vdd) at=$&release

    * EARLY RELEASE
    * Time with reset low between its first assertion and the release, and the highest vdd at which
    * it was low before the release, which the power_up bench prints as valid_from.
    let low = margin[1,points-1] lt 0
    let before = time[1,points-1] lt release
    let window = (time[1,points-1] gt first) * before
    let early_low_ns = floor(mean(step * window * low) * (points - 1) * 1e9 + 0.5)
    let valid_from_v = vecmax(v(vdd)[1,points-1] * low * before)
    let held_from_v = first_supply_$mode
    let release_v = release_supply_$mode
    let release_after_supply_ns = (release - supply_valid) * 1e9
    echo "held_from_{$mode}_v = $&held_from_v"
    echo "early_low_{$mode}_ns = $&early_low_ns"
    echo "valid_from_{$mode}_v = $&valid_from_v"
    echo "release_{$mode}_v = $&release_v"
    echo "release_after_supply_{$mode}_ns = $&release_after_supply_ns"
  end
end
.endc
.end
