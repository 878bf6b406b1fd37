* preamplifier chain, recovery from the hold level
.include header.inc
.include netlist/preamp_stage1.spice
.include netlist/preamp_stage2.spice
.include netlist/preamp_stage3.spice
.include netlist/preamp_stage4.spice
.options method=gear reltol=1e-4

* BIAS FIXTURE
vdd vdd 0 {vdd}
ibp vbp 0 2u
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1

* INPUTS
* The tap source steps from the 1.15 V hold level to the 1.03 V level.
vref ref 0 0.8
rref ref inp 1k
vtap tapsrc 0 pwl(0 0.852 5n 0.852 6n 0.763)
rtap tapsrc tap 100

* CHAIN
vsense vdd vchain 0
x1 vchain 0 vbp vbn inp tap s1p s1n preamp_stage1
x2 vchain 0 vbp vbn s1p s1n s2p s2n preamp_stage2
x3 vchain 0 vbp vbn s2p s2n s3p s3n preamp_stage3
x4 vchain 0 vbp vbn s3p s3n s4p s4n preamp_stage4
* Comparator gate load estimate until that cell is placed here.
cload1 s4p 0 20f
cload2 s4n 0 20f

* DIFFERENCES FOR MEASURES
ein in 0 vol='v(inp)-v(tap)'
e1 d1 0 vol='v(s1p)-v(s1n)'
e2 d2 0 vol='v(s2p)-v(s2n)'
e3 d3 0 vol='v(s3p)-v(s3n)'
e4 d4 0 vol='v(s4p)-v(s4n)'

.control
save v(in) v(d1) v(d2) v(d3) v(d4) v(s4p) v(s4n) i(vsense)
let index = 0
while index < 2
  if index = 0
    alter ibp dc = 2u
    alter ibn dc = 2u
    set mode = fast
    tran 5p 25n
  else
    alter ibp dc = 33.3n
    alter ibn dc = 33.3n
    set mode = micro
    tran 0.5n 2u
  end
  let hold = v(d4)[0]
  let supply_ua = i(vsense)[0] * 1e6
  echo "hold_out_v_$mode = $&hold"
  echo "chain_current_ua_$mode = $&supply_ua"

  let delay_s1 = -1
  let delay_s2 = -1
  let delay_s3 = -1
  let delay = -1
  meas tran delay_s1 trig v(in) val=0 rise=1 targ v(d1) val=0 rise=1
  meas tran delay_s2 trig v(in) val=0 rise=1 targ v(d2) val=0 rise=1
  meas tran delay_s3 trig v(in) val=0 rise=1 targ v(d3) val=0 rise=1
  meas tran delay trig v(in) val=0 rise=1 targ v(d4) val=0 rise=1
  let delay_ns = delay * 1e9
  echo "delay_ns_$mode = $&delay_ns"
  let index = index + 1
end
.endc
.end
