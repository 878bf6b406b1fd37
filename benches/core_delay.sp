* core_delay: preamplifier and comparator alone on a tap-sized step, fast mode
.include ../spice/core.spice

* BIAS FIXTURE
* An ideal unit current into one diode-connected unit of each type stands in for the bias cell.
vvdd vdd 0 {vdd}
ibp vbp 0 2u
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1

* INPUTS
* The tap steps from the 1.15 V hold level to the 1.03 V level of the rail.
vref ref 0 0.8
rref ref inp 1k
vtap tap_source 0 pwl(0 0.852 5n 0.852 6n 0.763)
rtap tap_source inn 100

xdut vdd 0 vbp vbn inp inn vdd out core
cload out 0 5f
ein in 0 vol='v(inp)-v(inn)'

.control
save v(in) v(out) v(vdd)
tran 5p 25n
let half = v(vdd)[0] / 2
set half = $&half
meas tran delay trig v(in) val=0 rise=1 targ v(out) val=$half rise=1
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
