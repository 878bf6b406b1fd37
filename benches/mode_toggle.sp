* mode_toggle: fast pin toggled at 5 MHz with the rail held healthy, then a dip
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.12 6u 1.12 6.001u 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
* 1 ns edges at 5 MHz from 2 us to 5 us. The train of 15 pulses ends low, so the dip is met in micropower mode.
vfast fast_source 0 pulse(0 {vdd} 2u 1n 1n 99n 200n 15)
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd)
tran 1n 7u 0 5n
let half = v(vdd)[0] / 2
set half = $&half

* The peak is printed only once the closing dip has tripped reset, so a dead detector prints nothing.
meas tran trip when v(reset)=$half rise=1 from=6u
meas tran toggling_peak max v(reset) from=1.9u to=5.9u
let trip_ns = (trip - 6u) * 1e9
let reset_peak_v = toggling_peak
echo "trip_ns = $&trip_ns"
echo "reset_peak_v = $&reset_peak_v"
.endc
.end
