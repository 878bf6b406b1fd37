v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=iref}
C {ipin.sym} -800 -640 0 0 {name=p4 lab=vref}
C {opin.sym} -800 -620 0 0 {name=p5 lab=watch_ok}
T {WATCH LEVEL} -800 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -700 -500 0 0 {name=RT[161:0] w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -530 0 0 {name=l1 lab=vdd,top[160:0]}
C {lab_pin.sym} -700 -470 0 0 {name=l2 lab=top[160:0],level}
T {162 units of 100 kOhm above level} -660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -700 -300 0 0 {name=RB[37:0] w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -330 0 0 {name=l3 lab=level,bottom[36:0]}
C {lab_pin.sym} -700 -270 0 0 {name=l4 lab=bottom[36:0],vss}
T {38 below: k = 38/200 = 0.19, 20 MOhm, 0.165 uA at 3.3 V} -660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -100 0 0 {name=CB[3:0] model=cap_cmim w=17.27e-6 l=17.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -130 0 0 {name=l5 lab=level}
C {lab_pin.sym} -700 -70 0 0 {name=l6 lab=vss}
T {four 0.45 pF cells, large against the string of 0.66 pF to substrate} -660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 100 0 0 {name=CT model=cap_cmim w=16.70e-6 l=16.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -700 130 0 0 {name=l8 lab=level}
T {0.42 pF: CT/CB = 38/162, so level is 0.19 vdd from the first nanosecond of a power-up} -660 90 0 0 0.2 0.2 {}
T {BIAS AND REPLICA} -100 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -300 0 0 {name=MF[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l9 lab=iref}
C {lab_pin.sym} -80 -330 0 1 {name=l10 lab=bias,feed}
C {lab_pin.sym} -80 -270 0 1 {name=l11 lab=feed,vss}
C {lab_pin.sym} -80 -300 0 1 {name=l12 lab=vss}
T {two 1u/20u on the iref diode: 47 nA in either mode} -40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -600 0 0 {name=Mbias l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -600 0 0 {name=l13 lab=bias}
C {lab_pin.sym} -80 -570 0 1 {name=l14 lab=bias}
C {lab_pin.sym} -80 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -600 0 1 {name=l16 lab=vdd}
T {two PMOS units of 2u/4u} -40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -800 0 0 {name=Cbias model=cap_cmim w=5.00e-6 l=5.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -830 0 0 {name=l17 lab=bias}
C {lab_pin.sym} -100 -770 0 0 {name=l18 lab=vss}
T {holds bias near its level while vdd ramps, so the units conduct at once} -60 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=Msource l=32u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 420 -570 0 1 {name=l20 lab=level_gate}
C {lab_pin.sym} 420 -630 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l22 lab=vdd}
T {an eighth of a unit, 3 nA: lifts level by only 3 to 7 mV} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=Mreplica l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l23 lab=level_gate}
C {lab_pin.sym} 420 -430 0 1 {name=l24 lab=level_gate}
C {lab_pin.sym} 420 -370 0 1 {name=l25 lab=level}
C {lab_pin.sym} 420 -400 0 1 {name=l26 lab=vss}
T {diode: level_gate sits one V_GS above level} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -800 0 0 {name=Cgate model=cap_cmim w=10.00e-6 l=10.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -830 0 0 {name=l27 lab=level_gate}
C {lab_pin.sym} 400 -770 0 0 {name=l28 lab=vdd}
T {starts level_gate near 0.3 vdd on a power-up, where 3 nA would take microseconds} 440 -810 0 0 0.2 0.2 {}
T {PIN SENSE} 1000 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=Mpin_load l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l29 lab=bias}
C {lab_pin.sym} 1020 -570 0 1 {name=l30 lab=pin_ok}
C {lab_pin.sym} 1020 -630 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l32 lab=vdd}
T {one unit, 23 nA; no current while the pin is healthy} 1060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=Mpin l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l33 lab=level_gate}
C {lab_pin.sym} 1020 -430 0 1 {name=l34 lab=pin_ok}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vss}
T {12 replicas at 8 times the current: trips a few mV under level;} 1060 -410 0 0 0.2 0.2 {}
T {the pin drives its source, so a lost reference pulls pin_ok down with microamperes} 1060 -380 0 0 0.2 0.2 {}
T {CLEAR} 1700 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=Mpin_clear l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l37 lab=level_gate}
C {lab_pin.sym} 1720 -430 0 1 {name=l38 lab=lost_ref}
C {lab_pin.sym} 1720 -370 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 1720 -400 0 1 {name=l40 lab=vss}
T {copy of Mpin, conducts only while the pin is below level} 1760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=Mlost_ref l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -600 0 0 {name=l41 lab=lost_ref}
C {lab_pin.sym} 1720 -570 0 1 {name=l42 lab=lost_ref}
C {lab_pin.sym} 1720 -630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1720 -600 0 1 {name=l44 lab=vdd}
T {diode} 1760 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=Mlost_up l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -600 0 0 {name=l45 lab=lost_ref}
C {lab_pin.sym} 2220 -570 0 1 {name=l46 lab=lost}
C {lab_pin.sym} 2220 -630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 -600 0 1 {name=l48 lab=vdd}
T {twice Mpin_clear, microamperes into lost} 2260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -400 0 0 {name=Mlost_down l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 2220 -430 0 1 {name=l50 lab=lost}
C {lab_pin.sym} 2220 -370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=l52 lab=vss}
T {95 nA: lost stays low unless the pin sense conducts} 2260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=Mclear l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l53 lab=lost}
C {lab_pin.sym} 2220 -230 0 1 {name=l54 lab=slow}
C {lab_pin.sym} 2220 -170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 -200 0 1 {name=l56 lab=vss}
T {empties the slow copy within tens of ns, so every outage restarts its delay} 2260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=Mlost_hold l=1.36u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 2220 30 0 1 {name=l116 lab=lost_ref}
C {lab_pin.sym} 2220 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l118 lab=vdd}
T {holds the mirror off while watch_ok is high, against the ramp current of its wiring on a power-up} 2260 -10 0 0 0.2 0.2 {}
T {SLOW COPY AND WINDOW} 2900 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2700 -100 0 0 {name=RS[79:0] w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -130 0 0 {name=l57 lab=vref,slow_string[78:0]}
C {lab_pin.sym} 2700 -70 0 0 {name=l58 lab=slow_string[78:0],slow}
T {80 units, five times the reference filter} 2740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=CS[3:0] model=cap_cmim w=18.70e-6 l=18.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 0 {name=l59 lab=slow}
C {lab_pin.sym} 2700 130 0 0 {name=l60 lab=vss}
T {the reference filter cell, 2.1 pF} 2740 90 0 0 0.2 0.2 {}
T {settled falls while vref runs more than about 54 mV above slow} 2900 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -700 0 0 {name=Mtail_late l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -700 0 0 {name=l61 lab=bias}
C {lab_pin.sym} 2920 -670 0 1 {name=l62 lab=common_late}
C {lab_pin.sym} 2920 -730 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2920 -700 0 1 {name=l64 lab=vdd}
T {one unit} 2960 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -500 0 0 {name=Mlate_slow l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -500 0 0 {name=l65 lab=slow}
C {lab_pin.sym} 2720 -470 0 1 {name=l66 lab=late_out}
C {lab_pin.sym} 2720 -530 0 1 {name=l67 lab=common_late}
C {lab_pin.sym} 2720 -500 0 1 {name=l68 lab=common_late}
T {small, so its gate kicks slow by only 4 mV on a power-up; well on the common source} 2760 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -500 0 0 {name=Mlate_pin l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -500 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 3120 -470 0 1 {name=l70 lab=late_mirror}
C {lab_pin.sym} 3120 -530 0 1 {name=l71 lab=common_late}
C {lab_pin.sym} 3120 -500 0 1 {name=l72 lab=common_late}
T {four times Mlate_slow: late_out rises once slow is 54 mV below vref} 3160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -300 0 0 {name=Mlate_mirror l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -300 0 0 {name=l73 lab=late_mirror}
C {lab_pin.sym} 2720 -330 0 1 {name=l74 lab=late_out}
C {lab_pin.sym} 2720 -270 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2720 -300 0 1 {name=l76 lab=vss}
T {mirror, 32 um2 for matching} 2760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -300 0 0 {name=Mlate_diode l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l77 lab=late_mirror}
C {lab_pin.sym} 3120 -330 0 1 {name=l78 lab=late_mirror}
C {lab_pin.sym} 3120 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3120 -300 0 1 {name=l80 lab=vss}
T {mirror diode} 3160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -300 0 0 {name=Clate model=cap_cmim w=4.00e-6 l=4.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=l81 lab=late_mirror}
C {lab_pin.sym} 3300 -270 0 0 {name=l82 lab=vdd}
T {starts the mirror near its level on a power-up, so late_out stays low} 3340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -100 0 0 {name=Mlate_sense l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -100 0 0 {name=l83 lab=late_out}
C {lab_pin.sym} 3320 -130 0 1 {name=l84 lab=settled}
C {lab_pin.sym} 3320 -70 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3320 -100 0 1 {name=l86 lab=vss}
T {beats the unit from 0.6 V of late_out} 3360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -600 0 0 {name=Msettled_load l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -600 0 0 {name=l87 lab=bias}
C {lab_pin.sym} 3720 -570 0 1 {name=l88 lab=settled}
C {lab_pin.sym} 3720 -630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3720 -600 0 1 {name=l90 lab=vdd}
T {one unit, no current while vref and slow agree} 3760 -610 0 0 0.2 0.2 {}
T {PERMIT} 4600 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -600 0 0 {name=Mnand_pin l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -600 0 0 {name=l91 lab=pin_ok}
C {lab_pin.sym} 4620 -570 0 1 {name=l92 lab=hold}
C {lab_pin.sym} 4620 -630 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4620 -600 0 1 {name=l94 lab=vdd}
T {NAND, rated L} 4660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -600 0 0 {name=Mnand_settled l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -600 0 0 {name=l95 lab=settled}
C {lab_pin.sym} 5020 -570 0 1 {name=l96 lab=hold}
C {lab_pin.sym} 5020 -630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 5020 -600 0 1 {name=l98 lab=vdd}
T {NAND, rated L} 5060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -400 0 0 {name=Mnand_pin_down l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -400 0 0 {name=l99 lab=pin_ok}
C {lab_pin.sym} 4620 -430 0 1 {name=l100 lab=hold}
C {lab_pin.sym} 4620 -370 0 1 {name=l101 lab=nand}
C {lab_pin.sym} 4620 -400 0 1 {name=l102 lab=vss}
T {NAND, rated L} 4660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -200 0 0 {name=Mnand_settled_down l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -200 0 0 {name=l103 lab=settled}
C {lab_pin.sym} 4620 -230 0 1 {name=l104 lab=nand}
C {lab_pin.sym} 4620 -170 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4620 -200 0 1 {name=l106 lab=vss}
T {NAND, rated L} 4660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -600 0 0 {name=Mok_up l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -600 0 0 {name=l107 lab=hold}
C {lab_pin.sym} 5420 -570 0 1 {name=l108 lab=watch_ok}
C {lab_pin.sym} 5420 -630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 5420 -600 0 1 {name=l110 lab=vdd}
T {inverter to watch_ok, rated L} 5460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -400 0 0 {name=Mok_down l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -400 0 0 {name=l111 lab=hold}
C {lab_pin.sym} 5420 -430 0 1 {name=l112 lab=watch_ok}
C {lab_pin.sym} 5420 -370 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 5420 -400 0 1 {name=l114 lab=vss}
T {inverter to watch_ok, rated L} 5460 -410 0 0 0.2 0.2 {}
