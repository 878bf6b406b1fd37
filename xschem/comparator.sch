v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -500 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mtail l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=common}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {tail, 10 units: 20 uA fast} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -280 30 0 1 {name=l6 lab=load_inp}
C {lab_pin.sym} -280 -30 0 1 {name=l7 lab=common}
C {lab_pin.sym} -280 0 0 1 {name=l8 lab=common}
T {pair, 8 um2 each, well on common source} -230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=load_inn}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=common}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=common}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=M3 l=0.6u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l13 lab=load_inp}
C {lab_pin.sym} -280 270 0 1 {name=l14 lab=load_inp}
C {lab_pin.sym} -280 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l16 lab=vss}
T {diode load, 3 fingers of 1u} -230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M4 l=0.6u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l17 lab=load_inn}
C {lab_pin.sym} 320 270 0 1 {name=l18 lab=load_inn}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 600 0 0 {name=M5 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 600 0 0 {name=l21 lab=load_inn}
C {lab_pin.sym} -280 570 0 1 {name=l22 lab=load_inp}
C {lab_pin.sym} -280 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 600 0 1 {name=l24 lab=vss}
T {cross-coupled, 2 of the 3 diode fingers: gain without latching} -230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M6 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l25 lab=load_inp}
C {lab_pin.sym} 320 570 0 1 {name=l26 lab=load_inn}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M7 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l29 lab=load_inp}
C {lab_pin.sym} 920 270 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=vss}
T {half the diode: 10 uA when decided} 970 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=M8 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l33 lab=load_inn}
C {lab_pin.sym} 1320 270 0 1 {name=l34 lab=decision}
C {lab_pin.sym} 1320 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l38 lab=mirror}
C {lab_pin.sym} 920 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=vdd}
T {small mirror for a fast gate node} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 1320 30 0 1 {name=l42 lab=decision}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l45 lab=decision}
C {lab_pin.sym} 1820 30 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vdd}
T {inverter tripping high so the reset edge is quick, rated L} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M12 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l49 lab=decision}
C {lab_pin.sym} 1820 270 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1820 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l52 lab=vss}
