* current_split: supply current of each block, rail healthy, both modes
.include ../spice/core.spice

* FIXTURE
* The blocks sit at the top level so that each has a supply of its own. Wire loads play no part in these DC figures.
vvdd vdd 0 {vdd}
vsb vdd vdd_bias 0
vsp vdd vdd_preamp 0
vsc vdd vdd_comparator 0
vso vdd vdd_driver 0
vsw vdd vdd_watch 0
vrail rail_source 0 1.2
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
rfast fast_source fast 100
creset reset 0 50f
xdivider rail tap hyst hystb vref ref 0 divider
xbias vdd_bias 0 iref fast vbp vbn bias
xpreamp vdd_preamp 0 vbp vbn ref tap prep pren preamp
xwatch vdd_watch 0 iref vref watch_ok watch
xcomparator vdd_comparator 0 vbp vbn prep pren watch_ok decision comparator
xdriver vdd_driver 0 decision reset hyst hystb output_driver

.control
save i(vrail) i(vvdd) i(vsb) i(vsp) i(vsc) i(vso) i(vsw)
tran 10n 24u 0 50n
meas tran bias_fast avg i(vsb) from=6u to=7.9u
meas tran preamp_fast avg i(vsp) from=6u to=7.9u
meas tran comparator_fast avg i(vsc) from=6u to=7.9u
meas tran driver_fast avg i(vso) from=6u to=7.9u
meas tran watch_fast avg i(vsw) from=6u to=7.9u
meas tran total_fast avg i(vvdd) from=6u to=7.9u
meas tran bias_micro avg i(vsb) from=22u to=23.9u
meas tran preamp_micro avg i(vsp) from=22u to=23.9u
meas tran comparator_micro avg i(vsc) from=22u to=23.9u
meas tran driver_micro avg i(vso) from=22u to=23.9u
meas tran watch_micro avg i(vsw) from=22u to=23.9u
meas tran total_micro avg i(vvdd) from=22u to=23.9u
meas tran divider avg i(vrail) from=22u to=23.9u
let bias_fast_ua = bias_fast * 1e6
echo "bias_fast_ua = $&bias_fast_ua"
let bias_micro_ua = bias_micro * 1e6
echo "bias_micro_ua = $&bias_micro_ua"
let preamp_fast_ua = preamp_fast * 1e6
echo "preamp_fast_ua = $&preamp_fast_ua"
let preamp_micro_ua = preamp_micro * 1e6
echo "preamp_micro_ua = $&preamp_micro_ua"
let comparator_fast_ua = comparator_fast * 1e6
echo "comparator_fast_ua = $&comparator_fast_ua"
let comparator_micro_ua = comparator_micro * 1e6
echo "comparator_micro_ua = $&comparator_micro_ua"
let driver_fast_ua = driver_fast * 1e6
echo "driver_fast_ua = $&driver_fast_ua"
let driver_micro_ua = driver_micro * 1e6
echo "driver_micro_ua = $&driver_micro_ua"
let watch_fast_ua = watch_fast * 1e6
echo "watch_fast_ua = $&watch_fast_ua"
let watch_micro_ua = watch_micro * 1e6
echo "watch_micro_ua = $&watch_micro_ua"
let total_fast_ua = -total_fast * 1e6
let total_micro_ua = -total_micro * 1e6
let divider_ua = -divider * 1e6
echo "total_fast_ua = $&total_fast_ua"
echo "total_micro_ua = $&total_micro_ua"
echo "divider_ua = $&divider_ua"
.endc
.end
