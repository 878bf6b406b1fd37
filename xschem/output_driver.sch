v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=in}
C {opin.sym} -200 -240 0 0 {name=p4 lab=reset}
C {opin.sym} -200 -220 0 0 {name=p5 lab=hyst}
C {opin.sym} -200 -200 0 0 {name=p6 lab=hystb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=first}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=first}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M4 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=first}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=reset}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=first}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=reset}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M5 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M6 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=first}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l20 lab=hyst}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=first}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=hyst}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=hyst}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l28 lab=hystb}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=hyst}
C {lab_pin.sym} 620 70 0 1 {name=l30 lab=hystb}
C {lab_pin.sym} 620 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l32 lab=vss}
T {first inverter, 1u NMOS for the rising reset edge, light on the comparator} -60 -180 0 0 0.2 0.2 {}
T {reset inverter, 4u PMOS and 2u NMOS: 50 fF and the pin wire} 140 -180 0 0 0.2 0.2 {}
T {hyst inverter: the switch gate and the hystb inverter} 340 -180 0 0 0.2 0.2 {}
T {hystb inverter, 2u PMOS and 1u NMOS: 85 fF of kick capacitors} 540 -180 0 0 0.2 0.2 {}
T {rated lengths on every full-swing gate} -60 -210 0 0 0.2 0.2 {}
