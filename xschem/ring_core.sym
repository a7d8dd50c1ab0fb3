v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
T {ring_core} -40 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout pinnumber=1 sim_pinnumber=1}
L 7 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout pinnumber=2 sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inj dir=inout pinnumber=3 sim_pinnumber=3}
L 7 -100 40 -80 40 {}
T {inj} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band3 dir=inout pinnumber=4 sim_pinnumber=4}
L 7 -100 60 -80 60 {}
T {band3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=band2 dir=inout pinnumber=5 sim_pinnumber=5}
L 7 -100 80 -80 80 {}
T {band2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=band1 dir=inout pinnumber=6 sim_pinnumber=6}
L 7 -100 100 -80 100 {}
T {band1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=band0 dir=inout pinnumber=7 sim_pinnumber=7}
L 7 -100 120 -80 120 {}
T {band0} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vfine dir=inout pinnumber=8 sim_pinnumber=8}
L 7 -100 140 -80 140 {}
T {vfine} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vbp dir=inout pinnumber=9 sim_pinnumber=9}
L 7 -100 160 -80 160 {}
T {vbp} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vbn dir=inout pinnumber=10 sim_pinnumber=10}
L 7 -100 180 -80 180 {}
T {vbn} -75 174 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=p2 dir=inout pinnumber=11 sim_pinnumber=11}
L 7 80 0 100 0 {}
T {p2} 50 -6 0 0 0.2 0.2 {}
