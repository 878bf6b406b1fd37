* ref_watch_level: reference level at which the watch asserts reset, from a DC sweep of the reference source, fast mode
.include ../spice/polder_watch.spice

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
rfast vdd fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

* SOLVER
* One detector a deck. With both modes in one sweep, 4 to 6 of 30 typical mismatch samples lost
* Newton convergence at a trip point, and the transient fallback then read the level up to 14 mV
* low, or failed. Every node gets 1 TOhm to ground (1 pA at 1 V, against the watch's smallest
* branch current of 3 nA), and reltol is 1e-3, 0.6 mV at the level against a window of 220 mV.
* In the sign-off run of the extracted core every sweep of both decks then ran to its end, two with
* gmin stepping at one point, and one start at 0.80 V (micropower mode, slow_cold, sample 10) took
* the transient fallback; that sample's level equals the fast-mode deck's.
.options rshunt=1e12 reltol=1e-3

.control
save v(vdd) v(vref_source) v(reset)

* The sweep starts with the reference healthy and reset released, and goes down past the watch level.
dc vvref 0.8 0.4 -1m
let half = v(vdd)[0] / 2
set half = $&half

* LEVEL
let level_fast = -1
meas dc level_fast find v(vref_source) when v(reset)=$half rise=1
if level_fast gt 0
  let level_fast_v = level_fast
  echo "level_fast_v = $&level_fast_v"
end
.endc
.end
