v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout sim_pinnumber=1}
L 4 -120 0 -100 0 {}
T {vdda} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk_out dir=in sim_pinnumber=3}
L 4 -120 40 -100 40 {}
T {clk_out} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rst dir=in sim_pinnumber=4}
L 4 -120 60 -100 60 {}
T {rst} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=nsel1 dir=in sim_pinnumber=5}
L 4 -120 80 -100 80 {}
T {nsel1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=nsel0 dir=in sim_pinnumber=6}
L 4 -120 100 -100 100 {}
T {nsel0} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=step dir=in sim_pinnumber=7}
L 4 -120 120 -100 120 {}
T {step} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=inj dir=in sim_pinnumber=8}
L 4 -120 140 -100 140 {}
T {inj} -95 134 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=en dir=out sim_pinnumber=9}
L 4 100 0 120 0 {}
T {en} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sel dir=out sim_pinnumber=10}
L 4 100 20 120 20 {}
T {sel} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=hit dir=out sim_pinnumber=11}
L 4 100 40 120 40 {}
T {hit} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=div_out dir=out sim_pinnumber=12}
L 4 100 60 120 60 {}
T {div_out} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=s5 dir=out sim_pinnumber=13}
L 4 100 80 120 80 {}
T {s5} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=s4 dir=out sim_pinnumber=14}
L 4 100 100 120 100 {}
T {s4} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=s3 dir=out sim_pinnumber=15}
L 4 100 120 120 120 {}
T {s3} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=s2 dir=out sim_pinnumber=16}
L 4 100 140 120 140 {}
T {s2} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=s1 dir=out sim_pinnumber=17}
L 4 100 160 120 160 {}
T {s1} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=s0 dir=out sim_pinnumber=18}
L 4 100 180 120 180 {}
T {s0} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=miss dir=out sim_pinnumber=19}
L 4 100 200 120 200 {}
T {miss} 95 194 0 1 0.2 0.2 {}
