v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
P 4 4 -100 -5 -95 0 -100 5 -100 -5 {fill=true}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rail dir=in sim_pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vref dir=in sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in sim_pinnumber=5}
B 5 -122.5 37.5 -117.5 42.5 {name=fast dir=in sim_pinnumber=6}
B 5 117.5 -2.5 122.5 2.5 {name=reset dir=out sim_pinnumber=7}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 63 0 0 0.2 0.2 {}
T {rail} -95 -47 0 0 0.2 0.2 {}
T {vref} -95 -27 0 0 0.2 0.2 {}
T {iref} -90 -7 0 0 0.2 0.2 {}
T {fast} -95 33 0 0 0.2 0.2 {}
T {reset} 95 -7 0 1 0.2 0.2 {}
