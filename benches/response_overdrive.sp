* response_overdrive: rail step from 1.15 V to a level below 1.08 V with a 1 ns edge, either mode
.include ../spice/polder_watch.spice

* STEP AND MODE
* The records set rail_end for the overdrive below 1.08 V, fast_pin to 1 or 0 for the mode, and
* step_at after the bias has settled in that mode.
.param rail_end = 1.03
.param fast_pin = 1
.param step_at = 50n
vstep_at step_at 0 {step_at}

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.15 {step_at} 1.15 {step_at + 1n} {rail_end})
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {fast_pin * vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd) v(fast) v(step_at)

* The fast-mode run resolves the edge finely and the micropower one runs long enough for 5 mV.
op
let stop = v(step_at) + 2u
if v(fast) > v(vdd) / 2
  let stop = v(step_at) + 100n
  tran 20p $&stop 0 20p
else
  tran 1n $&stop 0 2n
end
let half = v(vdd)[0] / 2
set half = $&half
meas tran rail_cross when v(rail)=1.08 fall=1
meas tran reset_cross when v(reset)=$half rise=1
let delay_ns = (reset_cross - rail_cross) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
