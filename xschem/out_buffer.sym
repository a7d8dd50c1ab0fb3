v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 80 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout sim_pinnumber=1}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=in dir=in sim_pinnumber=3}
L 4 -100 50 -80 50 {}
T {in} -75 44 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=out dir=out sim_pinnumber=4}
L 4 80 10 100 10 {}
T {out} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
