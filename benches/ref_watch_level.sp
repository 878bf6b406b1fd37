* ref_watch_level: reference level at which the watch asserts reset, from a DC sweep of the reference source, both modes
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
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
save v(vdd) v(vref_source) v(reset_fast) v(reset_micro)

* The sweep starts with the reference healthy and reset released, and goes down past the watch level.
dc vvref 0.8 0.4 -1m
let half = v(vdd)[0] / 2
set half = $&half

* LEVELS
let level_fast = -1
let level_micro = -1
meas dc level_fast find v(vref_source) when v(reset_fast)=$half rise=1
meas dc level_micro find v(vref_source) when v(reset_micro)=$half rise=1
if level_fast gt 0
  let level_fast_v = level_fast
  echo "level_fast_v = $&level_fast_v"
end
if level_micro gt 0
  let level_micro_v = level_micro
  echo "level_micro_v = $&level_micro_v"
end
.endc
.end
