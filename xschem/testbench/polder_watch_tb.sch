v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {polder_watch.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 3 0 {name=l1 lab=vdd}
C {gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -120 -40 0 0 {name=l3 lab=rail}
C {lab_pin.sym} -120 -20 0 0 {name=l4 lab=vref}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -120 40 0 0 {name=l6 lab=fast}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=reset}
C {capa.sym} 250 60 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 250 30 0 1 {name=l8 lab=reset}
C {gnd.sym} 250 90 0 0 {name=l9 lab=GND}
C {vsource.sym} -800 -300 0 0 {name=Vvdd value=3.3}
C {lab_pin.sym} -800 -330 0 1 {name=l10 lab=vdd}
C {gnd.sym} -800 -270 0 0 {name=l11 lab=GND}
C {vsource.sym} -680 -300 0 0 {name=Vrail value="pwl(0 1.15 50n 1.15 51n 1.03 100n 1.03 101n 1.15)"}
C {lab_pin.sym} -680 -330 0 1 {name=l12 lab=rail}
C {gnd.sym} -680 -270 0 0 {name=l13 lab=GND}
C {vsource.sym} -560 -300 0 0 {name=Vvref value=0.8}
C {lab_pin.sym} -560 -330 0 1 {name=l14 lab=vref_source}
C {gnd.sym} -560 -270 0 0 {name=l15 lab=GND}
C {res.sym} -560 -150 0 0 {name=R1 value=1k m=1}
C {lab_pin.sym} -560 -180 0 1 {name=l16 lab=vref_source}
C {lab_pin.sym} -560 -120 0 1 {name=l17 lab=vref}
C {isource.sym} -440 -300 2 0 {name=Iiref value=1u}
C {lab_pin.sym} -440 -330 0 1 {name=l18 lab=iref}
C {gnd.sym} -440 -270 0 0 {name=l19 lab=GND}
C {vsource.sym} -320 -300 0 0 {name=Vfast value=3.3}
C {lab_pin.sym} -320 -330 0 1 {name=l20 lab=fast_source}
C {gnd.sym} -320 -270 0 0 {name=l21 lab=GND}
C {res.sym} -320 -150 0 0 {name=R2 value=100 m=1}
C {lab_pin.sym} -320 -180 0 1 {name=l22 lab=fast_source}
C {lab_pin.sym} -320 -120 0 1 {name=l23 lab=fast}
C {code_shown.sym} -800 180 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
* The kit's path is written out because MODELS_NGSPICE follows the PDK variable, which can name another kit.
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* cap_typ also defines cparasitic, the wire loads in spice/*.spice.
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
"}
C {code_shown.sym} -800 400 0 0 {name=DETECTOR only_toplevel=true
format="tcleval( @value )"
value="
* The leaf netlists are written by make netlists.
.include [file normalize [xschem get current_dirname]/../../spice/polder_watch.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/divider.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/bias.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/watch.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/preamp_stage1.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/preamp_stage2.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/preamp_stage3.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/preamp_stage4.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/comparator.spice]
.include [file normalize [xschem get current_dirname]/../../build/netlist/output_driver.spice]
"}
C {code_shown.sym} 300 180 0 0 {name=NGSPICE only_toplevel=true
value="
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-11 rshunt=1e12 noopiter
.control
save v(rail) v(reset) v(vdd)
tran 10p 150n 0 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran delay trig v(rail) val=1.08 fall=1 targ v(reset) val=$half rise=1
.endc
"}
