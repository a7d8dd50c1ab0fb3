v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inj_en sim_pinnumber=4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pw2 sim_pinnumber=5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pw1 sim_pinnumber=6}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pw0 sim_pinnumber=7}
C {opin.sym} -400 280 0 0 {name=p8 lab=inj sim_pinnumber=8}
C {opin.sym} -400 320 0 0 {name=p9 lab=clk sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {input stage, drives the clk driver, refd and d1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input stage, drives the clk driver, refd and d1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MICp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {clk driver for 50 fF} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MICn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clk driver for 50 fF} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MI2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {refd, feeds the AND} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MI2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=refb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {refd, feeds the AND} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MIEp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {minimum, static control} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MIEn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {minimum, static control} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MD1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3180 0 0 0 {name=l34 sig_type=std_logic lab=refb}
C {lab_pin.sym} 3220 -30 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 0 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {small, delays d1 behind refd} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MD1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3580 0 0 0 {name=l38 sig_type=std_logic lab=refb}
C {lab_pin.sym} 3620 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {small, delays d1 behind refd} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MNO1p W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l41 sig_type=std_logic lab=no1}
C {lab_pin.sym} -20 300 0 0 {name=l42 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 270 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {NOR pull-up stack} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MNO2p W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 300 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 270 0 0 {name=l47 sig_type=std_logic lab=no1}
C {lab_pin.sym} 420 300 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {NOR pull-up stack} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNO1n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {its falling edge ends the pulse} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNO2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 300 0 0 {name=l54 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds d2 low while inj_en is low} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CB model=cap_mim_m3_1 W=1.1 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1600 330 0 0 {name=l58 sig_type=std_logic lab=vss}
T {sets the base width at pw = 0} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MIP0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l59 sig_type=std_logic lab=pwb0}
C {lab_pin.sym} 1980 300 0 0 {name=l60 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 2020 270 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 300 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {minimum, static control} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MIP0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l63 sig_type=std_logic lab=pwb0}
C {lab_pin.sym} 2380 300 0 0 {name=l64 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 2420 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l66 sig_type=std_logic lab=vss}
T {minimum, static control} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MS0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2780 300 0 0 {name=l68 sig_type=std_logic lab=pwb0}
C {lab_pin.sym} 2820 270 0 0 {name=l69 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 2820 300 0 0 {name=l70 sig_type=std_logic lab=vdda}
T {transmission gate, ron small beside the cap} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MT0 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l71 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3180 300 0 0 {name=l72 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 3220 330 0 0 {name=l73 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 3220 300 0 0 {name=l74 sig_type=std_logic lab=vss}
T {transmission gate, ron small beside the cap} 3240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 300 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l75 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 3600 330 0 0 {name=l76 sig_type=std_logic lab=vss}
T {pw0 step, binary weight} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l77 sig_type=std_logic lab=pwb1}
C {lab_pin.sym} -20 600 0 0 {name=l78 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 20 570 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {minimum, static control} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIP1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 sig_type=std_logic lab=pwb1}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 420 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {minimum, static control} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MS1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l85 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 600 0 0 {name=l86 sig_type=std_logic lab=pwb1}
C {lab_pin.sym} 820 570 0 0 {name=l87 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 820 600 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {transmission gate, ron small beside the cap} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MT1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {transmission gate, ron small beside the cap} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=3.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l93 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1600 630 0 0 {name=l94 sig_type=std_logic lab=vss}
T {pw1 step, binary weight} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MIP2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=pwb2}
C {lab_pin.sym} 1980 600 0 0 {name=l96 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 2020 570 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 600 0 0 {name=l98 sig_type=std_logic lab=vdda}
T {minimum, static control} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MIP2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l99 sig_type=std_logic lab=pwb2}
C {lab_pin.sym} 2380 600 0 0 {name=l100 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 2420 630 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {minimum, static control} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MS2 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l103 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2780 600 0 0 {name=l104 sig_type=std_logic lab=pwb2}
C {lab_pin.sym} 2820 570 0 0 {name=l105 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 2820 600 0 0 {name=l106 sig_type=std_logic lab=vdda}
T {transmission gate, ron small beside the cap} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MT2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l107 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3180 600 0 0 {name=l108 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 3220 630 0 0 {name=l109 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 3220 600 0 0 {name=l110 sig_type=std_logic lab=vss}
T {transmission gate, ron small beside the cap} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=1.8 MF=5 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l111 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 3600 630 0 0 {name=l112 sig_type=std_logic lab=vss}
T {pw2 step, binary weight} 3640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MNA1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l113 sig_type=std_logic lab=nx}
C {lab_pin.sym} -20 900 0 0 {name=l114 sig_type=std_logic lab=refd}
C {lab_pin.sym} 20 870 0 0 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {NAND pull-up} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MNA2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l117 sig_type=std_logic lab=nx}
C {lab_pin.sym} 380 900 0 0 {name=l118 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 870 0 0 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 900 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {NAND pull-up} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNA1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l121 sig_type=std_logic lab=nx}
C {lab_pin.sym} 780 900 0 0 {name=l122 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 930 0 0 {name=l123 sig_type=std_logic lab=na1}
C {lab_pin.sym} 820 900 0 0 {name=l124 sig_type=std_logic lab=vss}
T {stack of two, wide for a sharp pulse end} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNA2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l125 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1180 900 0 0 {name=l126 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1220 930 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l128 sig_type=std_logic lab=vss}
T {stack of two} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MID1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l129 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1580 900 0 0 {name=l130 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1620 870 0 0 {name=l131 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 900 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {taper} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MID1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l133 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1980 900 0 0 {name=l134 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2020 930 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l136 sig_type=std_logic lab=vss}
T {taper} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MID2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l137 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2380 900 0 0 {name=l138 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2420 870 0 0 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 900 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {taper} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MID2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l141 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2780 900 0 0 {name=l142 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2820 930 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {taper} 2840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MID3p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l145 sig_type=std_logic lab=inj}
C {lab_pin.sym} 3180 900 0 0 {name=l146 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 3220 870 0 0 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 900 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {inj driver for about 45 fF, edges near 20 ps} 3240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MID3n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l149 sig_type=std_logic lab=inj}
C {lab_pin.sym} 3580 900 0 0 {name=l150 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 3620 930 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 900 0 0 {name=l152 sig_type=std_logic lab=vss}
T {inj driver for about 45 fF, edges near 20 ps} 3640 940 0 0 0.2 0.2 {}
