* divider: rail current, tap step, release of the hysteresis switch
.include header.inc
.include netlist/divider.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vvref vref_source 0 0.8
rvref vref_source vref 1k

* CURRENT AT 1.2 V (switch open)
vidle idle 0 1.2
ridle idle rail_idle 5
xidle rail_idle tap_idle 0 vdd vref ref_idle 0 divider
* stage-1 stand-in on every tap; held at 270 fF in all cap corners, like the gates it replaces
xlidle tap_idle 0 cparasitic C={270f/cap_cpara}

* TAP STEP (1.15 V to 1.03 V, 1 ns edge, settled hold before)
vstep step 0 pwl(0 1.15 20n 1.15 21n 1.03)
rstep step rail_step 5
xstep rail_step tap_step 0 vdd vref ref_step 0 divider
xlstep tap_step 0 cparasitic C={270f/cap_cpara}

* RELEASE (rail at 1.100 V, switch on, then opened)
vhyst hyst_source 0 pulse({vdd} 0 20n 0.2n 0.2n 1 2)
rhyst hyst_source hyst 300
vhystb hystb_source 0 pulse(0 {vdd} 21n 0.2n 0.2n 1 2)
rhystb hystb_source hystb 300

vcoupled coupled 0 1.1
rcoupled coupled rail_coupled 5
xcoupled rail_coupled tap_coupled hyst hystb vref ref_coupled 0 divider
xlcoupled tap_coupled 0 cparasitic C={270f/cap_cpara}

* same switch drive, coupling capacitors held at vss
vplain plain 0 1.1
rplain plain rail_plain 5
xplain rail_plain tap_plain hyst 0 vref ref_plain 0 divider
xlplain tap_plain 0 cparasitic C={270f/cap_cpara}

* switch held open: the final DC level of the tap
vfinal final 0 1.1
rfinal final rail_final 5
xfinal rail_final tap_final 0 vdd vref ref_final 0 divider
xlfinal tap_final 0 cparasitic C={270f/cap_cpara}

* ASSERTION (rail at 1.090 V, switch off, then closed)
vclose close_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 1 2)
rclose close_source close 300
vcloseb closeb_source 0 pulse({vdd} 0 21n 0.2n 0.2n 1 2)
rcloseb closeb_source closeb 300

vshut shut 0 1.09
rshut shut rail_shut 5
xshut rail_shut tap_shut close closeb vref ref_shut 0 divider
xlshut tap_shut 0 cparasitic C={270f/cap_cpara}

vshut_plain shut_plain 0 1.09
rshut_plain shut_plain rail_shut_plain 5
xshut_plain rail_shut_plain tap_shut_plain close 0 vref ref_shut_plain 0 divider
xlshut_plain tap_shut_plain 0 cparasitic C={270f/cap_cpara}

vshut_final shut_final 0 1.09
rshut_final shut_final rail_shut_final 5
xshut_final rail_shut_final tap_shut_final vdd 0 vref ref_shut_final 0 divider
xlshut_final tap_shut_final 0 cparasitic C={270f/cap_cpara}

* KICK MATCH (equal charge into tap and ref)
vmatch match 0 1.15
rmatch match rail_match 5
vkick kick 0 pwl(0 0 100n 0 101n {vdd})
xmatch rail_match tap_match 0 vdd vref ref_match 0 divider
xlmatch_tap tap_match 0 cparasitic C={270f/cap_cpara}
xlmatch_ref ref_match 0 cparasitic C={270f/cap_cpara}
ckick_tap kick tap_match 10f
ckick_ref kick ref_match 10f

* RAMP (0 V to 1.32 V in 20 us, switch closed and open)
vramp ramp 0 pwl(0 0 2u 0 22u 1.32)
rramp ramp rail_ramp 5
xramp rail_ramp tap_ramp vdd 0 vref ref_ramp 0 divider
xlramp tap_ramp 0 cparasitic C={270f/cap_cpara}
rramp_open ramp rail_ramp_open 5
xramp_open rail_ramp_open tap_ramp_open 0 vdd vref ref_ramp_open 0 divider
xlramp_open tap_ramp_open 0 cparasitic C={270f/cap_cpara}

.control
save v(vdd) v(hyst) v(tap_match) v(ref_match) v(close) v(tap_idle) v(tap_step) v(tap_coupled) v(tap_plain) v(tap_final) v(tap_shut) v(tap_shut_plain) v(tap_shut_final) v(xcoupled.h) i(vidle) i(vcoupled)
+ v(rail_ramp) v(tap_ramp) v(rail_ramp_open) v(tap_ramp_open)
tran 0.1n 1.1u

* CURRENT
meas tran idle_a find i(vidle) at=10n
let divider_ua = -idle_a*1e6

* RATIO THRESHOLDS (0.80 V reference)
meas tran tap_open find v(tap_idle) at=10n
meas tran tap_closed find v(tap_coupled) at=19n
let divider_falling_v = 0.8*1.2/tap_open
let divider_rising_v = 0.8*1.1/tap_closed

* SWITCH (in the coupled copy before it opens, and off in the idle copy)
meas tran h_on find v(xcoupled.h) at=19n
meas tran string_a find i(vcoupled) at=19n
let switch_ron_ohm = -h_on/string_a
let switch_leak_na = @n.xidle.xm1.nsg13_hv_nmos[ids]*1e9

* TAP STEP
meas tran tap_before find v(tap_step) at=19n
meas tran tap_5ns find v(tap_step) at=26n
meas tran tap_100ns find v(tap_step) at=121n
let ideal_fall = 0.12*60/81
let tap_step_error_5ns_mv = (tap_before - tap_5ns - ideal_fall)*1000
let tap_step_error_100ns_mv = (tap_before - tap_100ns - ideal_fall)*1000

* RELEASE
meas tran vsupply find v(vdd) at=10n
let half = vsupply/2
meas tran opened when v(hyst)=$&half fall=1
let coupled_error = (v(tap_coupled) - v(tap_final))*1000
let plain_error = (v(tap_plain) - v(tap_final))*1000
let at_5ns = opened + 5n
let at_100ns = opened + 100n
let at_1us = opened + 1u
meas tran release_error_5ns_mv find coupled_error at=$&at_5ns
meas tran release_error_100ns_mv find coupled_error at=$&at_100ns
meas tran release_error_1us_mv find coupled_error at=$&at_1us
meas tran release_uncoupled_error_5ns_mv find plain_error at=$&at_5ns
meas tran release_uncoupled_error_100ns_mv find plain_error at=$&at_100ns
meas tran release_uncoupled_error_1us_mv find plain_error at=$&at_1us

* ASSERTION
meas tran closed when v(close)=$&half rise=1
let shut_error = (v(tap_shut) - v(tap_shut_final))*1000
let shut_plain_error = (v(tap_shut_plain) - v(tap_shut_final))*1000
let at_5ns = closed + 5n
let at_100ns = closed + 100n
let at_1us = closed + 1u
meas tran assert_error_5ns_mv find shut_error at=$&at_5ns
meas tran assert_error_100ns_mv find shut_error at=$&at_100ns
meas tran assert_error_1us_mv find shut_error at=$&at_1us
meas tran assert_uncoupled_error_5ns_mv find shut_plain_error at=$&at_5ns
meas tran assert_uncoupled_error_100ns_mv find shut_plain_error at=$&at_100ns
meas tran assert_uncoupled_error_1us_mv find shut_plain_error at=$&at_1us

* KICK MATCH
meas tran tap_rest find v(tap_match) at=90n
meas tran ref_rest find v(ref_match) at=90n
let kick_difference = (v(tap_match) - tap_rest) - (v(ref_match) - ref_rest)
meas tran tap_kicked find v(tap_match) at=102n
let tap_kick_mv = (tap_kicked - tap_rest)*1000
meas tran match_102ns_mv find kick_difference at=102n
meas tran match_1us_mv find kick_difference at=1u
let match_102ns_mv = match_102ns_mv*1000
let match_1us_mv = match_1us_mv*1000

print tap_kick_mv match_102ns_mv match_1us_mv
print divider_ua divider_falling_v divider_rising_v switch_ron_ohm switch_leak_na tap_step_error_5ns_mv tap_step_error_100ns_mv

* RAMP OFFSET
* The ramp has a run of its own, so its 20 us stay off the 0.1 ns time step of the cases above.
tran 5n 20u
meas tran ramp_rail find v(rail_ramp) at=18.667u
meas tran ramp_tap find v(tap_ramp) at=18.667u
meas tran ramp_rail_open find v(rail_ramp_open) at=18.667u
meas tran ramp_tap_open find v(tap_ramp_open) at=18.667u
let ramp_offset_closed_mv = (ramp_tap - ramp_rail * 56 / 77) * 1000
let ramp_offset_open_mv = (ramp_tap_open - ramp_rail_open * 60 / 81) * 1000
print ramp_offset_closed_mv ramp_offset_open_mv
.endc
.end
