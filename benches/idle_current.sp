* idle_current: supply and divider current at a 1.2 V rail in each mode, each closed by a dip that must trip reset
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.2 4u 1.2 4.001u 1.03 4.2u 1.03 4.201u 1.2 20u 1.2 20.001u 1.03 22u 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) i(vvdd) i(vrail)
tran 1n 22u 0 5n
let half = v(vdd)[0] / 2
set half = $&half

* MEASUREMENT WINDOWS
meas tran supply_fast avg i(vvdd) from=2u to=3.9u
meas tran rail_fast avg i(vrail) from=2u to=3.9u
meas tran supply_micro avg i(vvdd) from=16u to=19.9u
meas tran rail_micro avg i(vrail) from=16u to=19.9u

* CLOSING DIPS
meas tran trip_fast when v(reset)=$half rise=1 td=4u
meas tran trip_micro when v(reset)=$half rise=1 td=20u

* A dead circuit never trips, so its currents are never printed.
if trip_fast lt 4.2u and trip_micro lt 22u
  let fast_ua = -(supply_fast + rail_fast) * 1e6
  let micro_ua = -(supply_micro + rail_micro) * 1e6
  let divider_ua = -rail_micro * 1e6
  echo "fast_ua = $&fast_ua"
  echo "micro_ua = $&micro_ua"
  echo "divider_ua = $&divider_ua"
end
.endc
.end
