* dip_hold: a short dip after the rail has sat high, held by the hysteresis
.include ../spice/polder_watch.spice

* FIXTURE
* The run starts from the operating point with the rail at 1.32 V, the state of a rail that has sat
* high for milliseconds, then dips to 1.075 V for 200 ns and returns to 1.090 V, inside the hysteresis.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.32 2u 1.32 2.001u 1.075 2.2u 1.075 2.201u 1.09 6u 1.09 6.001u 1.2)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) v(xdut.tap) v(xdut.ref)
tran 2n 8u 0 5n
let half = v(vdd)[0] / 2
set half = $&half

* The dip must trip reset and reset must release again, or nothing is printed.
meas tran trip when v(reset)=$half rise=1
meas tran release when v(reset)=$half fall=1
let trip_ns = (trip - 2u) * 1e9
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let window = (time[1,points-1] gt 2.3u) * (time[1,points-1] lt 6u)
let low = v(reset)[1,points-1] lt $half
let released_ns = floor(mean(step * window * low) * (points - 1) * 1e9 + 0.5)

* HOLD MARGIN
* The least amount by which the tap stays below ref while the rail sits inside the hysteresis.
let tap_below = v(xdut.ref) - v(xdut.tap)
meas tran hold_margin min tap_below from=2.3u to=6u
let hold_margin_mv = hold_margin * 1000
echo "trip_ns = $&trip_ns"
echo "released_ns = $&released_ns"
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end
