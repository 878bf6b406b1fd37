v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=vbp}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=vbn}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=inp}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=inn}
C {ipin.sym} -700 -480 0 0 {name=p7 lab=watch_ok}
C {opin.sym} -700 -460 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=Mtail l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=common}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {tail, 10 units: 20 uA fast} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -150 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -280 -120 0 1 {name=l6 lab=load_inp}
C {lab_pin.sym} -280 -180 0 1 {name=l7 lab=common}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=common}
T {pair, 8 um2 each, well on common source} -240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 320 -120 0 1 {name=l10 lab=load_inn}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=common}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=common}
T {pair, 8 um2 each, well on common source} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 0 0 {name=M3 l=0.6u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 150 0 0 {name=l13 lab=load_inp}
C {lab_pin.sym} -280 120 0 1 {name=l14 lab=load_inp}
C {lab_pin.sym} -280 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 150 0 1 {name=l16 lab=vss}
T {diode load, 3 fingers of 1u} -240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M4 l=0.6u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=load_inn}
C {lab_pin.sym} 320 120 0 1 {name=l18 lab=load_inn}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
T {diode load, 3 fingers of 1u} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 400 0 0 {name=M5 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 400 0 0 {name=l21 lab=load_inn}
C {lab_pin.sym} -280 370 0 1 {name=l22 lab=load_inp}
C {lab_pin.sym} -280 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 400 0 1 {name=l24 lab=vss}
T {cross-coupled, loop gain 4/9 so it never latches} -240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M6 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=load_inp}
C {lab_pin.sym} 320 370 0 1 {name=l26 lab=load_inn}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {cross-coupled, loop gain 4/9 so it never latches} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=Mclamp l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l29 lab=clamp_gate}
C {lab_pin.sym} 20 620 0 1 {name=l30 lab=load_inp}
C {lab_pin.sym} 20 680 0 1 {name=l31 lab=load_inn}
C {lab_pin.sym} 20 650 0 1 {name=l32 lab=vss}
T {swing clamp, the losing node stops above vss} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=Mrep l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 920 -370 0 1 {name=l34 lab=clamp_gate}
C {lab_pin.sym} 920 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l36 lab=vdd}
T {replica branch, 1 unit} 960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=Mshift l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l37 lab=clamp_gate}
C {lab_pin.sym} 920 -180 0 1 {name=l38 lab=clamp_gate}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=replica}
C {lab_pin.sym} 920 -150 0 1 {name=l40 lab=vss}
T {level shift, low density so the clamp sits near V_T} 960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=Mreplica l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l41 lab=replica}
C {lab_pin.sym} 920 120 0 1 {name=l42 lab=replica}
C {lab_pin.sym} 920 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l44 lab=vss}
T {replica load node, 2 uA per um as at balance} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -650 0 0 {name=Mready_feed l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -650 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1320 -620 0 1 {name=l46 lab=ready_top}
C {lab_pin.sym} 1320 -680 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 -650 0 1 {name=l48 lab=vdd}
T {ready branch, 1 unit} 1360 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=Mready_pair l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l49 lab=ready}
C {lab_pin.sym} 1320 -370 0 1 {name=l50 lab=ready}
C {lab_pin.sym} 1320 -430 0 1 {name=l51 lab=ready_top}
C {lab_pin.sym} 1320 -400 0 1 {name=l52 lab=vdd}
T {long PMOS diode in the vdd well, so the branch needs more headroom than stage 1} 1360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=Mready_diode l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l53 lab=ready}
C {lab_pin.sym} 1320 -180 0 1 {name=l54 lab=ready}
C {lab_pin.sym} 1320 -120 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=l56 lab=vss}
T {NMOS diode, a bias unit for matching} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=Mready l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l57 lab=ready}
C {lab_pin.sym} 1320 120 0 1 {name=l58 lab=ready_b}
C {lab_pin.sym} 1320 180 0 1 {name=l59 lab=ready_src}
C {lab_pin.sym} 1320 150 0 1 {name=l60 lab=vss}
T {ready sense, 3 units: margin over weak-inversion mismatch} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=Mready_load l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1320 430 0 1 {name=l62 lab=ready_b}
C {lab_pin.sym} 1320 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l64 lab=vdd}
T {1 unit against Mready} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 650 0 0 {name=Mhold l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 650 0 0 {name=l65 lab=ready_b}
C {lab_pin.sym} 1720 620 0 1 {name=l66 lab=decision}
C {lab_pin.sym} 1720 680 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 650 0 1 {name=l68 lab=vss}
T {holds reset asserted until the replica runs} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=Mcascode l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=l69 lab=clamp_gate}
C {lab_pin.sym} 1720 120 0 1 {name=l70 lab=decision}
C {lab_pin.sym} 1720 180 0 1 {name=l71 lab=sink}
C {lab_pin.sym} 1720 150 0 1 {name=l72 lab=vss}
T {cascode, M8 drain near the diode level} 1760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=M8 l=0.6u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l73 lab=load_inn}
C {lab_pin.sym} 1720 370 0 1 {name=l74 lab=sink}
C {lab_pin.sym} 1720 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l76 lab=vss}
T {twice the load_inn diode} 1760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=Mpull l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 1720 -370 0 1 {name=l78 lab=decision}
C {lab_pin.sym} 1720 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l80 lab=vdd}
T {6 units, equal to M8 at balance} 1760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l81 lab=decision}
C {lab_pin.sym} 2120 -370 0 1 {name=l82 lab=out}
C {lab_pin.sym} 2120 -430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2120 -400 0 1 {name=l84 lab=vdd}
T {inverter, small gate on the decision node, rated L} 2160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=M12 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l85 lab=decision}
C {lab_pin.sym} 2120 120 0 1 {name=l86 lab=out}
C {lab_pin.sym} 2120 180 0 1 {name=l87 lab=starve}
C {lab_pin.sym} 2120 150 0 1 {name=l88 lab=vss}
T {inverter pull-down, rated L} 2160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=Mstarve l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 2120 370 0 1 {name=l90 lab=starve}
C {lab_pin.sym} 2120 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l92 lab=vss}
T {1 vbn unit, no crowbar at mid-swing} 2160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=Mpermit l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 900 0 0 {name=l93 lab=watch_ok}
C {lab_pin.sym} 1320 870 0 1 {name=l94 lab=ready_src}
C {lab_pin.sym} 1320 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l96 lab=vss}
T {permit in series with the ready sense, rated L; watch_ok low holds reset} 1360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 900 0 0 {name=Mpermit_up l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 900 0 0 {name=l97 lab=watch_ok}
C {lab_pin.sym} 1720 930 0 1 {name=l98 lab=ready_b}
C {lab_pin.sym} 1720 870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=l100 lab=vdd}
T {raises ready_b within nanoseconds; Mready_load alone is 33 nA in micropower mode} 1760 890 0 0 0.2 0.2 {}
