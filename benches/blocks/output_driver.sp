* output_driver: reset delay, hysteresis drive order, input capacitance
.include header.inc
.include netlist/output_driver.spice
.include netlist/divider.spice
.options method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}

* FAST-MODE STAND-IN (1 ns edges behind 100 kOhm)
vfast fast_source 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
rfast fast_source in 100k
xfast vdd 0 in reset hyst hystb output_driver
* 50 fF reset load, held in every cap corner
xlreset reset 0 cparasitic C={50f/cap_cpara}
vrail rail_source 0 1.1
vvref vref 0 0.8
rrail rail_source rail 5
xdivider rail tap hyst hystb vref ref 0 divider
xltap tap 0 cparasitic C={270f/cap_cpara}

* MICROPOWER STAND-IN (33 MOhm, about 100 nA at full swing)
vmicro micro_source 0 pulse(0 {vdd} 10n 1n 1n 1u 3u)
rmicro micro_source in_micro 33meg
xmicro vdd 0 in_micro reset_micro hyst_micro hystb_micro output_driver
xlmicro reset_micro 0 cparasitic C={50f/cap_cpara}
xlmicro_hyst hyst_micro 0 cparasitic C={15f/cap_cpara}
xlmicro_hystb hystb_micro 0 cparasitic C={180f/cap_cpara}

* INPUT NEAR EITHER RAIL (0.3 V in), own supplies for the current
vdd_low vdd_low 0 {vdd}
vin_low in_low 0 dc 0.3 ac 1
xlow vdd_low 0 in_low reset_low hyst_low hystb_low output_driver
vdd_high vdd_high 0 {vdd}
vin_high in_high 0 dc {vdd-0.3} ac 1
xhigh vdd_high 0 in_high reset_high hyst_high hystb_high output_driver

.control
save i(vin_low) i(vin_high)
ac lin 1 1meg 1meg
let input_cap_low_ff = imag(i(vin_low))/(2*pi*1e6)*1e15
let input_cap_high_ff = imag(i(vin_high))/(2*pi*1e6)*1e15
let input_cap_low_ff = abs(input_cap_low_ff)
let input_cap_high_ff = abs(input_cap_high_ff)
print input_cap_low_ff input_cap_high_ff

save v(vdd) v(in) v(xfast.first) v(reset) v(hyst) v(hystb) v(in_micro) v(xmicro.first) v(reset_micro) i(vfast) i(vdd_low) i(vdd_high)
tran 0.1n 2.2u
meas tran vsupply find v(vdd) at=5n
let half = vsupply/2

* STATIC CURRENT
meas tran low_a find i(vdd_low) at=5n
meas tran high_a find i(vdd_high) at=5n
let idle_low_pa = abs(low_a)*1e12
let idle_high_pa = abs(high_a)*1e12

* FAST STAND-IN
meas tran reset_rise_s trig v(in) val=$&half rise=1 targ v(reset) val=$&half rise=1
meas tran reset_fall_s trig v(in) val=$&half fall=1 targ v(reset) val=$&half fall=1
meas tran chain_rise_s trig v(xfast.first) val=$&half fall=1 targ v(reset) val=$&half rise=1
meas tran chain_fall_s trig v(xfast.first) val=$&half rise=1 targ v(reset) val=$&half fall=1
meas tran hyst_rise_s trig v(in) val=$&half rise=1 targ v(hyst) val=$&half rise=1
meas tran hyst_fall_s trig v(in) val=$&half fall=1 targ v(hyst) val=$&half fall=1
meas tran hystb_lag_rise_s trig v(hyst) val=$&half fall=1 targ v(hystb) val=$&half rise=1
meas tran hystb_lag_fall_s trig v(hyst) val=$&half rise=1 targ v(hystb) val=$&half fall=1
meas tran edge_charge integ i(vfast) from=10n to=40n
let input_charge_cap_ff = abs(edge_charge)/vsupply*1e15

* MICROPOWER STAND-IN
let low_level = 0.1*vsupply
let high_level = 0.9*vsupply
meas tran micro_rise_s trig v(reset_micro) val=$&low_level rise=1 targ v(reset_micro) val=$&high_level rise=1
meas tran micro_fall_s trig v(reset_micro) val=$&high_level fall=1 targ v(reset_micro) val=$&low_level fall=1
meas tran threshold_rise_v find v(in_micro) when v(xmicro.first)=$&half fall=1
meas tran threshold_fall_v find v(in_micro) when v(xmicro.first)=$&half rise=1

let reset_rise_ns = reset_rise_s*1e9
let reset_fall_ns = reset_fall_s*1e9
let chain_rise_ns = chain_rise_s*1e9
let chain_fall_ns = chain_fall_s*1e9
let hyst_rise_ns = hyst_rise_s*1e9
let hyst_fall_ns = hyst_fall_s*1e9
let hystb_lag_rise_ns = hystb_lag_rise_s*1e9
let hystb_lag_fall_ns = hystb_lag_fall_s*1e9
let micro_edge_rise_ns = micro_rise_s*1e9
let micro_edge_fall_ns = micro_fall_s*1e9
print reset_rise_ns reset_fall_ns chain_rise_ns chain_fall_ns hyst_rise_ns hyst_fall_ns
print hystb_lag_rise_ns hystb_lag_fall_ns micro_edge_rise_ns micro_edge_fall_ns
print input_charge_cap_ff idle_low_pa idle_high_pa
.endc
.end
