v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 520 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {en} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel dir=in sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {sel} -75 54 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=ca3 dir=out sim_pinnumber=5}
L 4 100 80 80 80 {}
T {ca3} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=ca2 dir=out sim_pinnumber=6}
L 4 100 100 80 100 {}
T {ca2} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ca1 dir=out sim_pinnumber=7}
L 4 100 120 80 120 {}
T {ca1} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ca0 dir=out sim_pinnumber=8}
L 4 100 140 80 140 {}
T {ca0} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=pa4 dir=out sim_pinnumber=9}
L 4 100 160 80 160 {}
T {pa4} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=pa3 dir=out sim_pinnumber=10}
L 4 100 180 80 180 {}
T {pa3} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=pa2 dir=out sim_pinnumber=11}
L 4 100 200 80 200 {}
T {pa2} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=pa1 dir=out sim_pinnumber=12}
L 4 100 220 80 220 {}
T {pa1} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=pa0 dir=out sim_pinnumber=13}
L 4 100 240 80 240 {}
T {pa0} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=cb3 dir=out sim_pinnumber=14}
L 4 100 260 80 260 {}
T {cb3} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=cb2 dir=out sim_pinnumber=15}
L 4 100 280 80 280 {}
T {cb2} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=cb1 dir=out sim_pinnumber=16}
L 4 100 300 80 300 {}
T {cb1} 75 294 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=cb0 dir=out sim_pinnumber=17}
L 4 100 320 80 320 {}
T {cb0} 75 314 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=pb4 dir=out sim_pinnumber=18}
L 4 100 340 80 340 {}
T {pb4} 75 334 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=pb3 dir=out sim_pinnumber=19}
L 4 100 360 80 360 {}
T {pb3} 75 354 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=pb2 dir=out sim_pinnumber=20}
L 4 100 380 80 380 {}
T {pb2} 75 374 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=pb1 dir=out sim_pinnumber=21}
L 4 100 400 80 400 {}
T {pb1} 75 394 0 1 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=pb0 dir=out sim_pinnumber=22}
L 4 100 420 80 420 {}
T {pb0} 75 414 0 1 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=sc3 dir=in sim_pinnumber=23}
L 4 -100 440 -80 440 {}
T {sc3} -75 434 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=sc2 dir=in sim_pinnumber=24}
L 4 -100 460 -80 460 {}
T {sc2} -75 454 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=sc1 dir=in sim_pinnumber=25}
L 4 -100 480 -80 480 {}
T {sc1} -75 474 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=sc0 dir=in sim_pinnumber=26}
L 4 -100 500 -80 500 {}
T {sc0} -75 494 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
