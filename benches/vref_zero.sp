* vref_zero: reset with the reference pin at 0 V, rail healthy, dipping and then at 0 V, both modes
.include ../spice/polder_watch.spice

* FIXTURE
* The rail sits at 1.2 V, dips to 1.03 V at 2 us and falls to 0 V at 4 us.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.2 2u 1.2 2.001u 1.03 4u 1.03 4.01u 0)
rrail rail_source rail 2
vvref vref_source 0 0
rvref_fast vref_source vref_fast 1k
rvref_micro vref_source vref_micro 1k
iiref_fast 0 iref_fast 1u
iiref_micro 0 iref_micro 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
rmicro 0 micro 100
creset_fast reset_fast 0 50f
creset_micro reset_micro 0 50f
xfast vdd 0 rail vref_fast iref_fast fast reset_fast polder_watch
xmicro vdd 0 rail vref_micro iref_micro micro reset_micro polder_watch

.control
save v(vdd) v(reset_fast) v(reset_micro)
tran 5n 6u 0 10n

* RESET LEVELS
* Highest reset in each state of the rail, each window starting 1 us after the change.
foreach mode fast micro
  meas tran healthy_$mode max v(reset_$mode) from=1u to=2u
  meas tran dip_$mode max v(reset_$mode) from=3u to=4u
  meas tran zero_$mode max v(reset_$mode) from=5u to=6u
  let healthy_high_v = healthy_$mode
  let dip_high_v = dip_$mode
  let zero_high_v = zero_$mode
  echo "healthy_high_{$mode}_v = $&healthy_high_v"
  echo "dip_high_{$mode}_v = $&dip_high_v"
  echo "zero_high_{$mode}_v = $&zero_high_v"
end
.endc
.end
