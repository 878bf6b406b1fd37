v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=fast}
C {opin.sym} -600 -520 0 0 {name=p5 lab=vbp}
C {opin.sym} -600 -500 0 0 {name=p6 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mref l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode, L = 4u for mirror accuracy at 2.3 V drain} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mfast l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=fast_gate}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {x4 leg, 4 fingers of the iref diode} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Sfast l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=fast}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=fast_gate}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {fast leg gate switch, rated L} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -700 0 0 {name=Mmicro1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 620 -730 0 1 {name=l14 lab=stack1}
C {lab_pin.sym} 620 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -700 0 1 {name=l16 lab=vss}
T {/15 leg, 15 iref diodes in series} 670 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=Mmicro2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 620 -630 0 1 {name=l18 lab=stack2}
C {lab_pin.sym} 620 -570 0 1 {name=l19 lab=stack1}
C {lab_pin.sym} 620 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=Mmicro3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 620 -530 0 1 {name=l22 lab=stack3}
C {lab_pin.sym} 620 -470 0 1 {name=l23 lab=stack2}
C {lab_pin.sym} 620 -500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=Mmicro4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 620 -430 0 1 {name=l26 lab=stack4}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=stack3}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=Mmicro5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=stack5}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=stack4}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mmicro6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 620 -230 0 1 {name=l34 lab=stack6}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=stack5}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Mmicro7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 620 -130 0 1 {name=l38 lab=stack7}
C {lab_pin.sym} 620 -70 0 1 {name=l39 lab=stack6}
C {lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mmicro8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l42 lab=stack8}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=stack7}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=Mmicro9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 620 70 0 1 {name=l46 lab=stack9}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=stack8}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=Mmicro10 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 620 170 0 1 {name=l50 lab=stack10}
C {lab_pin.sym} 620 230 0 1 {name=l51 lab=stack9}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mmicro11 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 620 270 0 1 {name=l54 lab=stack11}
C {lab_pin.sym} 620 330 0 1 {name=l55 lab=stack10}
C {lab_pin.sym} 620 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=Mmicro12 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 620 370 0 1 {name=l58 lab=stack12}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=stack11}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=Mmicro13 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 620 470 0 1 {name=l62 lab=stack13}
C {lab_pin.sym} 620 530 0 1 {name=l63 lab=stack12}
C {lab_pin.sym} 620 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mmicro14 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 620 570 0 1 {name=l66 lab=stack14}
C {lab_pin.sym} 620 630 0 1 {name=l67 lab=stack13}
C {lab_pin.sym} 620 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=Mmicro15 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 620 670 0 1 {name=l70 lab=micro_leg}
C {lab_pin.sym} 620 730 0 1 {name=l71 lab=stack14}
C {lab_pin.sym} 620 700 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=Smicro l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l73 lab=fastb}
C {lab_pin.sym} 620 970 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 620 1030 0 1 {name=l75 lab=micro_leg}
C {lab_pin.sym} 620 1000 0 1 {name=l76 lab=vss}
T {micro leg switch, rated L} 670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mvbp l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l78 lab=vbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l80 lab=vdd}
T {vbp diode, 2 units: 2.0 uA fast, 33.3 nA micro each} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=Mvbn_feed l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1220 230 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 1220 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l84 lab=vdd}
T {vbn feed, 2 units} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Mvbn l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1220 370 0 1 {name=l86 lab=vbn}
C {lab_pin.sym} 1220 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l88 lab=vss}
T {vbn diode, 2 units, no added capacitance} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=Mdecouple l=5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1220 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=vdd}
T {vbp decoupling to vdd, 300 um2: about 1.5 pF in fast mode} 1270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Minvp l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l93 lab=fast}
C {lab_pin.sym} 1820 30 0 1 {name=l94 lab=fastb}
C {lab_pin.sym} 1820 -30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l96 lab=vdd}
T {fast pin inverter, rated L for full swing} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=Minvn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l97 lab=fast}
C {lab_pin.sym} 1820 170 0 1 {name=l98 lab=fastb}
C {lab_pin.sym} 1820 230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=Sground l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l200 lab=fastb}
C {lab_pin.sym} 320 370 0 1 {name=l201 lab=fast_gate}
C {lab_pin.sym} 320 430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l203 lab=vss}
T {grounds the leg gate in micropower mode} 370 390 0 0 0.2 0.2 {}
