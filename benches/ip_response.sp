* ip_response: the extracted top cell, rail step 1.15 V to 1.03 V with a 1 ns edge, fast mode

* FIXTURE
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.15 50n 1.15 51n 1.03)
rrail rail_source rail 2
vvref vref_source 0 0.8
rvref vref_source vref 1k
iiref 0 iref 1u
vfast fast_source 0 {vdd}
rfast fast_source fast 100
creset reset 0 50f
xdut vdd 0 rail vref iref fast reset polder_watch

.control
save v(rail) v(reset) v(vdd)
tran 10p 100n 0 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran rail_cross when v(rail)=1.08 fall=1
meas tran reset_cross when v(reset)=$half rise=1
let delay_ns = (reset_cross - rail_cross) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
