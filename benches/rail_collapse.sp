* rail_collapse: rail falling from 1.2 V to 0 V in 1 us and in 10 ns and staying there, both modes
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail_slow rail_slow_source 0 pwl(0 1.2 0.3u 1.2 1.3u 0)
vrail_quick rail_quick_source 0 pwl(0 1.2 0.3u 1.2 0.31u 0)
rrail_slow rail_slow_source rail_slow 2
rrail_quick rail_quick_source rail_quick 2
vvref vref_source 0 0.8
vfast fast_source 0 {vdd}

.subckt collapse_detector vdd rail vref_source fast_source reset
rvref vref_source vref 1k
iiref 0 iref 1u
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch
.ends collapse_detector

xfast_slow vdd rail_slow vref_source fast_source reset_fast_slow collapse_detector
xfast_quick vdd rail_quick vref_source fast_source reset_fast_quick collapse_detector
xmicro_slow vdd rail_slow vref_source 0 reset_micro_slow collapse_detector
xmicro_quick vdd rail_quick vref_source 0 reset_micro_quick collapse_detector

.control
save v(vdd) v(rail_slow) v(rail_quick) v(reset_fast_slow) v(reset_fast_quick) v(reset_micro_slow) v(reset_micro_quick)
tran 5n 4.5u 0 20n
let half = v(vdd)[0] / 2
set half = $&half
let points = length(time)
let step = time[1,points-1] - time[0,points-2]

foreach fall slow quick
  let rail_cross_$fall = -1
  meas tran rail_cross_$fall when v(rail_$fall)=1.08 fall=1
  foreach mode fast micro
    let trip_{$mode}_$fall = -1
    meas tran trip_{$mode}_$fall when v(reset_{$mode}_$fall)=$half rise=1
    let trip = trip_{$mode}_$fall
    let cross = rail_cross_$fall
    if trip gt cross and cross gt 0
      let trip_ns = (trip - cross) * 1e9

      * HOLD
      * Time with reset low after the first trip, and its lowest level once it has settled 50 ns on.
      let low = v(reset_{$mode}_$fall)[1,points-1] lt $half
      let after = time[1,points-1] gt trip
      let low_after_trip_ns = floor(mean(step * after * low) * (points - 1) * 1e9 + 0.5)
      let settled = trip + 50n
      meas tran lowest_{$mode}_$fall min v(reset_{$mode}_$fall) from=$&settled to=4.5u
      let lowest_v = lowest_{$mode}_$fall
      echo "trip_{$mode}_{$fall}_ns = $&trip_ns"
      echo "low_after_trip_{$mode}_{$fall}_ns = $&low_after_trip_ns"
      echo "lowest_{$mode}_{$fall}_v = $&lowest_v"
    end
  end
end
.endc
.end
