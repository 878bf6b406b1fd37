* preamplifier stages, gain and swing clamp
.include header.inc
.include netlist/preamp_stage1.spice
.include netlist/preamp_stage2.spice
.include netlist/preamp_stage3.spice
.include netlist/preamp_stage4.spice

* BIAS FIXTURE
* Ideal currents into one unit diode each stand in for the bias block.
vdd vdd 0 {vdd}
ibp vbp 0 2u
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
ibn vdd vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1

* INPUT LEVELS
* A balanced chain sets the input common mode of every stage.
vref ref 0 0.8
xf1 vdd 0 vbp vbn ref ref f1p f1n preamp_stage1
xf2 vdd 0 vbp vbn f1p f1n f2p f2n preamp_stage2
xf3 vdd 0 vbp vbn f2p f2n f3p f3n preamp_stage3
xf4 vdd 0 vbp vbn f3p f3n f4p f4n preamp_stage4
vd diff 0 0
e1p in1p 0 vol='0.8+v(diff)/2'
e1n in1n 0 vol='0.8-v(diff)/2'
e2p in2p 0 vol='(v(f1p)+v(f1n)+v(diff))/2'
e2n in2n 0 vol='(v(f1p)+v(f1n)-v(diff))/2'
e3p in3p 0 vol='(v(f2p)+v(f2n)+v(diff))/2'
e3n in3n 0 vol='(v(f2p)+v(f2n)-v(diff))/2'
e4p in4p 0 vol='(v(f3p)+v(f3n)+v(diff))/2'
e4n in4n 0 vol='(v(f3p)+v(f3n)-v(diff))/2'

* STAGES UNDER TEST
xs1 vdd 0 vbp vbn in1p in1n s1p s1n preamp_stage1
xs2 vdd 0 vbp vbn in2p in2n s2p s2n preamp_stage2
xs3 vdd 0 vbp vbn in3p in3n s3p s3n preamp_stage3
xs4 vdd 0 vbp vbn in4p in4n s4p s4n preamp_stage4

* INPUT CAPACITANCE
vtap tap 0 dc 0.8 ac 1
xc1 vdd 0 vbp vbn ref tap c1p c1n preamp_stage1

.control
save v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(f4p) v(f4n) i(vtap)
+ @n.xs1.xm1.nsg13_hv_pmos[ids] @n.xs1.xm4.nsg13_hv_nmos[ids]
+ @n.xs2.xm1.nsg13_hv_pmos[ids] @n.xs2.xm4.nsg13_hv_nmos[ids]
+ @n.xs3.xm1.nsg13_hv_pmos[ids] @n.xs3.xm4.nsg13_hv_nmos[ids]
+ @n.xs4.xm1.nsg13_hv_pmos[ids] @n.xs4.xm4.nsg13_hv_nmos[ids]
let index = 0
while index < 2
  if index = 0
    alter ibp dc = 2u
    alter ibn dc = 2u
    set mode = fast
  else
    alter ibp dc = 33.3n
    alter ibn dc = 33.3n
    set mode = micro
  end

  * gain at balance, clamp at 100 mV
  dc vd -0.1 0.1 1m
  let k = 1
  while k <= 4
    if k = 1
      let outp = v(s1p)
      let outn = v(s1n)
      let tail = @n.xs1.xm1.nsg13_hv_pmos[ids]
      let diode = @n.xs1.xm4.nsg13_hv_nmos[ids]
    end
    if k = 2
      let outp = v(s2p)
      let outn = v(s2n)
      let tail = @n.xs2.xm1.nsg13_hv_pmos[ids]
      let diode = @n.xs2.xm4.nsg13_hv_nmos[ids]
    end
    if k = 3
      let outp = v(s3p)
      let outn = v(s3n)
      let tail = @n.xs3.xm1.nsg13_hv_pmos[ids]
      let diode = @n.xs3.xm4.nsg13_hv_nmos[ids]
    end
    if k = 4
      let outp = v(s4p)
      let outn = v(s4n)
      let tail = @n.xs4.xm1.nsg13_hv_pmos[ids]
      let diode = @n.xs4.xm4.nsg13_hv_nmos[ids]
    end
    let gain = (outp[101] - outn[101] - outp[99] + outn[99]) / 2m
    let share = diode[100] / (tail[100] / 2)
    let weak_na = diode[200] * 1e9
    let weak_ratio = diode[200] / diode[100]
    let cm = (outp[100] + outn[100]) / 2
    let low = outn[200]
    let swing = outp[200] - outn[200]
    set stage = "$&k"
    echo "gain_s{$stage}_$mode = $&gain"
    echo "diode_share_s{$stage}_$mode = $&share"
    echo "weak_diode_na_s{$stage}_$mode = $&weak_na"
    echo "weak_diode_ratio_s{$stage}_$mode = $&weak_ratio"
    echo "out_low_v_s{$stage}_$mode = $&low"
    echo "out_cm_v_s{$stage}_$mode = $&cm"
    echo "out_swing_v_s{$stage}_$mode = $&swing"
    let k = k + 1
  end
  let cm_chain = (v(f4p)[100] + v(f4n)[100]) / 2
  echo "chain_out_cm_v_$mode = $&cm_chain"

  * stage 1 load on the tap
  ac lin 1 1meg 1meg
  let cin_ff = -imag(i(vtap)) / (2 * pi * 1e6) * 1e15
  echo "cin_s1_ff_$mode = $&cin_ff"

  let index = index + 1
end
.endc
.end
