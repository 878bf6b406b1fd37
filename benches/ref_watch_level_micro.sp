* ref_watch_level_micro: reference level at which the watch asserts reset, from a DC sweep of the reference source, micropower mode
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
rfast 0 fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

* SOLVER
* One detector a deck, with the shunt and reltol of the fast-mode bench ref_watch_level, for the
* reasons given there.
.options rshunt=1e12 reltol=1e-3

.control
save v(vdd) v(vref_source) v(reset)

* The sweep starts with the reference healthy and reset released, and goes down past the watch level.
dc vvref 0.8 0.4 -1m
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
