* driver_delay: output driver alone, comparator output to reset rising

vvdd vdd 0 {vdd}

* COMPARATOR STAND-IN
* A 1 ns edge behind 100 kOhm, as the comparator's output stage drives the first inverter.
vin in_source 0 pwl(0 0 10n 0 11n {vdd})
rin in_source in 100k

xdut vdd 0 in reset hyst hystb output_driver

* LOADS
creset reset 0 50f
* hyst drives the two switch gates of the divider, whose drains sit near vss.
xswitch 0 hyst 0 0 sg13_hv_nmos w=4u l=0.6u ng=2
xswitch_load 0 hyst 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
* hystb drives the bottom plates of the two kick capacitors. Their top plates, on h and tap, are grounded here.
xkick 0 hystb cap_cmim w=7.2u l=7.2u
xkick_tap 0 hystb cap_cmim w=2.1u l=2.1u

.control
save v(in) v(reset) v(vdd)
tran 2p 30n
let half = v(vdd)[0] / 2
set half = $&half
meas tran delay trig v(in) val=$half rise=1 targ v(reset) val=$half rise=1
let delay_ns = delay*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
