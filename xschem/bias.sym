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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {bias} -40 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout pinnumber=1 sim_pinnumber=1}
L 7 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout pinnumber=2 sim_pinnumber=2}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=inout pinnumber=3 sim_pinnumber=3}
L 7 -100 40 -80 40 {}
T {vbp} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=inout pinnumber=4 sim_pinnumber=4}
L 7 80 0 100 0 {}
T {vbn} 50 -6 0 0 0.2 0.2 {}
