* fast_setup: fast-mode response to a dip that comes a set time after the fast pin rises from micropower mode
.include ../spice/polder_watch.spice

* FIXTURE
* Every detector starts settled in micropower mode and sees the same dip at 2.2 us, 1.2 V to 1.03 V
* with a 1 ns edge. Each fast pin rises its own setup time before the dip, and the steady one is
* fast from the start.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.2 2.2u 1.2 2.201u 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
vfast_steady fast_source_steady 0 {vdd}
vfast_250n fast_source_250n 0 pwl(0 0 1.95u 0 1.951u {vdd})
vfast_500n fast_source_500n 0 pwl(0 0 1.7u 0 1.701u {vdd})
vfast_750n fast_source_750n 0 pwl(0 0 1.45u 0 1.451u {vdd})
vfast_2u fast_source_2u 0 pwl(0 0 0.2u 0 0.201u {vdd})

.subckt setup_detector vdd rail vref_source fast_source reset
rvref vref_source vref 1k
iiref 0 iref 1u
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch
.ends setup_detector

xsteady vdd rail vref_source fast_source_steady reset_steady setup_detector
x250n vdd rail vref_source fast_source_250n reset_250n setup_detector
x500n vdd rail vref_source fast_source_500n reset_500n setup_detector
x750n vdd rail vref_source fast_source_750n reset_750n setup_detector
x2u vdd rail vref_source fast_source_2u reset_2u setup_detector

* TIMESTEP COMB
* A breakpoint every 50 ps for 12 ns after the dip holds the step where the responses within the
* limit are timed, without a 50 ps largest step over the whole run.
vcomb comb 0 pulse(0 1 2.2u 50p 50p 0 100p 120)
rcomb comb 0 1k

.control
save v(rail) v(vdd) v(reset_steady) v(reset_250n) v(reset_500n) v(reset_750n) v(reset_2u)
tran 1n 2.5u 0 20n
let half = v(vdd)[0] / 2
set half = $&half
meas tran rail_cross when v(rail)=1.08 fall=1

* RESPONSES
* A detector that trips before the dip prints a negative delay.
foreach setup steady 250n 500n 750n 2u
  let trip_$setup = -1
  meas tran trip_$setup when v(reset_$setup)=$half rise=1
  let trip = trip_$setup
  if trip gt 0
    let delay_ns = (trip - rail_cross) * 1e9
    echo "delay_{$setup}_ns = $&delay_ns"
  end
end
.endc
.end
