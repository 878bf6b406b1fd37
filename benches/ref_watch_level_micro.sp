* ref_watch_level_micro: reference level at which the watch asserts reset, from a DC sweep of the reference source, micropower mode
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 0.75
rvref vref_source vref 1k
iiref 0 iref 1u
rfast 0 fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(vdd) v(vref_source) v(reset)

* The sweep starts with the reference healthy and reset released, and stops just below the row's
* lower bound. A level outside 0.49 to 0.75 V finds no crossing and prints nothing, which fails the
* run. Within that range the level read is that of a sweep from 0.80 V to 0.40 V in the same steps.
dc vvref 0.75 0.49 -1m
let half = v(vdd)[0] / 2
set half = $&half

* LEVEL
let level_micro = -1
meas dc level_micro find v(vref_source) when v(reset)=$half rise=1
if level_micro gt 0
  let level_micro_v = level_micro
  echo "level_micro_v = $&level_micro_v"
end
.endc
.end
