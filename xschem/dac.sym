v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 220 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout sim_pinnumber=1}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=c7 dir=in sim_pinnumber=3}
L 4 -100 50 -80 50 {}
T {c7} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=c6 dir=in sim_pinnumber=4}
L 4 -100 70 -80 70 {}
T {c6} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=c5 dir=in sim_pinnumber=5}
L 4 -100 90 -80 90 {}
T {c5} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=c4 dir=in sim_pinnumber=6}
L 4 -100 110 -80 110 {}
T {c4} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=c3 dir=in sim_pinnumber=7}
L 4 -100 130 -80 130 {}
T {c3} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=c2 dir=in sim_pinnumber=8}
L 4 -100 150 -80 150 {}
T {c2} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=c1 dir=in sim_pinnumber=9}
L 4 -100 170 -80 170 {}
T {c1} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=c0 dir=in sim_pinnumber=10}
L 4 -100 190 -80 190 {}
T {c0} -75 184 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vfine dir=out sim_pinnumber=11}
L 4 80 10 100 10 {}
T {vfine} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 225 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
