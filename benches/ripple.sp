* ripple: falling-threshold shift and reset hold under 100 mVpp, 50 MHz supply ripple, fast mode
.include ../spice/polder_watch.spice

* Two identical detectors see the same rail ramp, one with a clean supply and one with ripple,
* so the lag of each trip cancels in the difference.

* CLEAN SUPPLY
vvdd_clean vdd_clean 0 {vdd}
vrail_clean rail_clean_source 0 pwl(0 1.15 1u 1.15 3u 1.05)
rrail_clean rail_clean_source rail_clean 2
vvref_clean vref_clean_source 0 0.8
rvref_clean vref_clean_source vref_clean 1k
iiref_clean 0 iref_clean 1u
rfast_clean vdd_clean fast_clean 100
creset_clean reset_clean 0 50f
xclean vdd_clean 0 rail_clean vref_clean iref_clean fast_clean reset_clean polder_watch

* SUPPLY WITH RIPPLE
vvdd_centre vdd_centre 0 {vdd}
vvdd_ripple vdd_ripple vdd_centre pulse(-50m 50m 0 200p 200p 9.8n 20n)
vrail_ripple rail_ripple_source 0 pwl(0 1.15 1u 1.15 3u 1.05)
rrail_ripple rail_ripple_source rail_ripple 2
vvref_ripple vref_ripple_source 0 0.8
rvref_ripple vref_ripple_source vref_ripple 1k
iiref_ripple 0 iref_ripple 1u
rfast_ripple vdd_ripple fast_ripple 100
creset_ripple reset_ripple 0 50f
xripple vdd_ripple 0 rail_ripple vref_ripple iref_ripple fast_ripple reset_ripple polder_watch

.control
save v(rail_clean) v(reset_clean) v(rail_ripple) v(reset_ripple) v(vdd_centre)
tran 0.1n 3u 0 0.5n
let half = v(vdd_centre)[0] / 2
set half = $&half

* HOLD AT 1.15 V
meas tran reset_hold_max max v(reset_ripple) from=0.2u to=1u

* RAMP
meas tran trip_clean when v(reset_clean)=$half rise=1 td=1u
meas tran trip_ripple when v(reset_ripple)=$half rise=1 td=1u

* The rail falls at 50 mV/us on both detectors. The rail at the trip itself is not read,
* because the closing hysteresis switch kicks it through Ct.
let threshold_shift_mv = abs(trip_clean - trip_ripple) * 50e3 * 1000
echo "threshold_shift_mv = $&threshold_shift_mv"

* Only a detector that tripped on the ramp can vouch for its hold.
if trip_ripple gt 1u
  let reset_peak_v = reset_hold_max
  echo "reset_peak_v = $&reset_peak_v"
end
.endc
.end
