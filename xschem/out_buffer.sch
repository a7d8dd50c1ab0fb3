v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in sim_pinnumber=3}
C {opin.sym} -400 120 0 0 {name=p4 lab=out sim_pinnumber=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=in}
T {coupling, a fifth of the g1 load} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CA model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {divides the swing at g1 so that the self-bias shift moves the edges further} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {self-bias, 100 kOhm puts the high-pass near 7 MHz} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MX1p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l8 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 -30 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l11 sig_type=std_logic lab=vdda}
T {biased at its own trip point} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MX1n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l12 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1580 0 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {biased at its own trip point} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MX2p W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 -30 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 0 0 0 {name=l19 sig_type=std_logic lab=vdda}
T {drives about 130 fF at 600 MHz} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MX2n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 0 0 0 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2420 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {drives about 130 fF at 600 MHz} 2440 40 0 0 0.2 0.2 {}
