* iref_open: reset with no current into iref through a vdd ramp and for 1 ms after it, rail healthy and then dipping, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* The iref pin sees only 1 GOhm to vss, a stand-in for board leakage. vdd ramps from 0 V in 20 us,
* and the rail dips from 1.2 V to 1.03 V at 1 ms.
vvdd vdd 0 pwl(0 0 20u {vdd})
vrail rail_source 0 pwl(0 1.2 1m 1.2 1.000001m 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
riref iref 0 1g
vfast fast_source 0 pwl(0 0 20u {vdd})
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(vdd) v(reset) v(xdut.vbp) v(xdut.vbn)

* RUNS
* The fast pin follows vdd in the first run and is held low in the second.
* Without bias current the nodes move at leakage rates, so the run holds the healthy rail for 1 ms
* rather than starting from an operating point, which does not converge at slow_cold.
foreach mode fast micro
  tran 100n 1.01m 0 1u

  * LOW TIME
  * Time with reset below vdd/2 once vdd has passed 1.8 V, as in the power_up bench.
  let points = length(time)
  let step = time[1,points-1] - time[0,points-2]
  let window = v(vdd)[1,points-1] gt 1.8
  let low = v(reset)[1,points-1] lt (v(vdd)[1,points-1] / 2)
  let low_ns = floor(mean(step * window * low) * (points - 1) * 1e9 + 0.5)

  * LEVELS
  meas tran healthy_$mode min v(reset) from=25u to=1m
  meas tran dip_$mode min v(reset) from=1.001m to=1.01m
  meas tran tail_gate_$mode find v(xdut.vbp) at=1m
  meas tran bleed_gate_$mode find v(xdut.vbn) at=1m
  meas tran supply_$mode find v(vdd) at=1m
  let healthy_low_v = healthy_$mode
  let dip_low_v = dip_$mode
  let tail_drive_mv = (supply_$mode - tail_gate_$mode) * 1000
  let bleed_drive_mv = bleed_gate_$mode * 1000
  echo "low_{$mode}_ns = $&low_ns"
  echo "healthy_low_{$mode}_v = $&healthy_low_v"
  echo "dip_low_{$mode}_v = $&dip_low_v"
  echo "tail_drive_{$mode}_mv = $&tail_drive_mv"
  echo "bleed_drive_{$mode}_mv = $&bleed_drive_mv"
  alter @vfast[pwl] = [ 0 0 1.01m 0 ]
end
.endc
.end
