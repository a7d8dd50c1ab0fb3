v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c7 sim_pinnumber=3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=c6 sim_pinnumber=4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c5 sim_pinnumber=5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=c4 sim_pinnumber=6}
C {ipin.sym} -400 240 0 0 {name=p7 lab=c3 sim_pinnumber=7}
C {ipin.sym} -400 280 0 0 {name=p8 lab=c2 sim_pinnumber=8}
C {ipin.sym} -400 320 0 0 {name=p9 lab=c1 sim_pinnumber=9}
C {ipin.sym} -400 360 0 0 {name=p10 lab=c0 sim_pinnumber=10}
C {opin.sym} -400 400 0 0 {name=p11 lab=vfine sim_pinnumber=11}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=cb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {restores the code's sense} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {restores the code's sense} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB0p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB0n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RL0a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=lm0}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {2R leg, first unit} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RL0b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l20 sig_type=std_logic lab=lm0}
C {lab_pin.sym} 2000 30 0 0 {name=l21 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RS0 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2400 30 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2380 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R between taps} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MA1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l26 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 2780 0 0 0 {name=l27 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 0 0 0 {name=l29 sig_type=std_logic lab=vdda}
T {restores the code's sense} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MA1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l30 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3180 0 0 0 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3220 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {restores the code's sense} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MB1p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l34 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 3580 0 0 0 {name=l35 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 3620 -30 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3620 0 0 0 {name=l37 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB1n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l38 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -20 300 0 0 {name=l39 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 20 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l41 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RL1a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l42 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 400 330 0 0 {name=l43 sig_type=std_logic lab=lm1}
C {lab_pin.sym} 380 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2R leg, first unit} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RL1b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l45 sig_type=std_logic lab=lm1}
C {lab_pin.sym} 800 330 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 300 0 0 {name=l47 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RS1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 330 0 0 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {R between taps} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MA2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l51 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1580 300 0 0 {name=l52 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1620 270 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 300 0 0 {name=l54 sig_type=std_logic lab=vdda}
T {restores the code's sense} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MA2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l55 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1980 300 0 0 {name=l56 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2020 330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {restores the code's sense} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MB2p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2380 300 0 0 {name=l60 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2420 270 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 300 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MB2n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l63 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2780 300 0 0 {name=l64 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2820 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l66 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 300 0 0 {name=RL2a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 270 0 0 {name=l67 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 3200 330 0 0 {name=l68 sig_type=std_logic lab=lm2}
C {lab_pin.sym} 3180 300 0 0 {name=l69 sig_type=std_logic lab=vss}
T {2R leg, first unit} 3240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 300 0 0 {name=RL2b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 270 0 0 {name=l70 sig_type=std_logic lab=lm2}
C {lab_pin.sym} 3600 330 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3580 300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RS2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 630 0 0 {name=l74 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {R between taps} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MA3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l76 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 380 600 0 0 {name=l77 sig_type=std_logic lab=c3}
C {lab_pin.sym} 420 570 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 600 0 0 {name=l79 sig_type=std_logic lab=vdda}
T {restores the code's sense} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MA3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l80 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 780 600 0 0 {name=l81 sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l83 sig_type=std_logic lab=vss}
T {restores the code's sense} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MB3p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l84 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1180 600 0 0 {name=l85 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1220 570 0 0 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 600 0 0 {name=l87 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MB3n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l88 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1580 600 0 0 {name=l89 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1620 630 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l91 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RL3a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l92 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 2000 630 0 0 {name=l93 sig_type=std_logic lab=lm3}
C {lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {2R leg, first unit} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RL3b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l95 sig_type=std_logic lab=lm3}
C {lab_pin.sym} 2400 630 0 0 {name=l96 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2380 600 0 0 {name=l97 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RS3 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=l98 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2800 630 0 0 {name=l99 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2780 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {R between taps} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MA4p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 630 0 0 {name=l101 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 3180 600 0 0 {name=l102 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3220 570 0 0 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3220 600 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {restores the code's sense} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MA4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l105 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 3580 600 0 0 {name=l106 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3620 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {restores the code's sense} 3640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MB4p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l109 sig_type=std_logic lab=leg4}
C {lab_pin.sym} -20 900 0 0 {name=l110 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 20 870 0 0 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MB4n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l113 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 380 900 0 0 {name=l114 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 420 930 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l116 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RL4a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l117 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 800 930 0 0 {name=l118 sig_type=std_logic lab=lm4}
C {lab_pin.sym} 780 900 0 0 {name=l119 sig_type=std_logic lab=vss}
T {2R leg, first unit} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RL4b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l120 sig_type=std_logic lab=lm4}
C {lab_pin.sym} 1200 930 0 0 {name=l121 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1180 900 0 0 {name=l122 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RS4 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l123 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1600 930 0 0 {name=l124 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1580 900 0 0 {name=l125 sig_type=std_logic lab=vss}
T {R between taps} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MA5p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l126 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 1980 900 0 0 {name=l127 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2020 870 0 0 {name=l128 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 900 0 0 {name=l129 sig_type=std_logic lab=vdda}
T {restores the code's sense} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MA5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l130 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 2380 900 0 0 {name=l131 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2420 930 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l133 sig_type=std_logic lab=vss}
T {restores the code's sense} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MB5p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l134 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 2780 900 0 0 {name=l135 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 2820 870 0 0 {name=l136 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 900 0 0 {name=l137 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 2840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=MB5n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l138 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 3180 900 0 0 {name=l139 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 3220 930 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 900 0 0 {name=l141 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 3240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 900 0 0 {name=RL5a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 870 0 0 {name=l142 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 3600 930 0 0 {name=l143 sig_type=std_logic lab=lm5}
C {lab_pin.sym} 3580 900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {2R leg, first unit} 3640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RL5b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l145 sig_type=std_logic lab=lm5}
C {lab_pin.sym} 0 1230 0 0 {name=l146 sig_type=std_logic lab=n5}
C {lab_pin.sym} -20 1200 0 0 {name=l147 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RS5 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l148 sig_type=std_logic lab=n5}
C {lab_pin.sym} 400 1230 0 0 {name=l149 sig_type=std_logic lab=n6}
C {lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {R between taps} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MA6p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l151 sig_type=std_logic lab=cb6}
C {lab_pin.sym} 780 1200 0 0 {name=l152 sig_type=std_logic lab=c6}
C {lab_pin.sym} 820 1170 0 0 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1200 0 0 {name=l154 sig_type=std_logic lab=vdda}
T {restores the code's sense} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MA6n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l155 sig_type=std_logic lab=cb6}
C {lab_pin.sym} 1180 1200 0 0 {name=l156 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1220 1230 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l158 sig_type=std_logic lab=vss}
T {restores the code's sense} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MB6p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l159 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 1580 1200 0 0 {name=l160 sig_type=std_logic lab=cb6}
C {lab_pin.sym} 1620 1170 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 1200 0 0 {name=l162 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MB6n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l163 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 1980 1200 0 0 {name=l164 sig_type=std_logic lab=cb6}
C {lab_pin.sym} 2020 1230 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l166 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=RL6a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l167 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 2400 1230 0 0 {name=l168 sig_type=std_logic lab=lm6}
C {lab_pin.sym} 2380 1200 0 0 {name=l169 sig_type=std_logic lab=vss}
T {2R leg, first unit} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1200 0 0 {name=RL6b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l170 sig_type=std_logic lab=lm6}
C {lab_pin.sym} 2800 1230 0 0 {name=l171 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2780 1200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1200 0 0 {name=RS6 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l173 sig_type=std_logic lab=n6}
C {lab_pin.sym} 3200 1230 0 0 {name=l174 sig_type=std_logic lab=n7}
C {lab_pin.sym} 3180 1200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {R between taps} 3240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MA7p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 0 {name=l176 sig_type=std_logic lab=cb7}
C {lab_pin.sym} 3580 1200 0 0 {name=l177 sig_type=std_logic lab=c7}
C {lab_pin.sym} 3620 1170 0 0 {name=l178 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3620 1200 0 0 {name=l179 sig_type=std_logic lab=vdda}
T {restores the code's sense} 3640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MA7n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l180 sig_type=std_logic lab=cb7}
C {lab_pin.sym} -20 1500 0 0 {name=l181 sig_type=std_logic lab=c7}
C {lab_pin.sym} 20 1530 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l183 sig_type=std_logic lab=vss}
T {restores the code's sense} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MB7p W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l184 sig_type=std_logic lab=leg7}
C {lab_pin.sym} 380 1500 0 0 {name=l185 sig_type=std_logic lab=cb7}
C {lab_pin.sym} 420 1470 0 0 {name=l186 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 1500 0 0 {name=l187 sig_type=std_logic lab=vdda}
T {leg switch, ron near 1 % of 2R} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MB7n W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l188 sig_type=std_logic lab=leg7}
C {lab_pin.sym} 780 1500 0 0 {name=l189 sig_type=std_logic lab=cb7}
C {lab_pin.sym} 820 1530 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l191 sig_type=std_logic lab=vss}
T {leg switch, ron near 1 % of 2R} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=RL7a W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l192 sig_type=std_logic lab=leg7}
C {lab_pin.sym} 1200 1530 0 0 {name=l193 sig_type=std_logic lab=lm7}
C {lab_pin.sym} 1180 1500 0 0 {name=l194 sig_type=std_logic lab=vss}
T {2R leg, first unit} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=RL7b W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l195 sig_type=std_logic lab=lm7}
C {lab_pin.sym} 1600 1530 0 0 {name=l196 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1580 1500 0 0 {name=l197 sig_type=std_logic lab=vss}
T {2R leg, shortened by the switch ron} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RTa W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l198 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2000 1530 0 0 {name=l199 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1980 1500 0 0 {name=l200 sig_type=std_logic lab=vss}
T {2R termination} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=RTb W=1 L=59.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l201 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2400 1530 0 0 {name=l202 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 2380 1500 0 0 {name=l203 sig_type=std_logic lab=vss}
T {2R termination, shortened as a leg} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l204 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 2780 1500 0 0 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 1530 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1500 0 0 {name=l207 sig_type=std_logic lab=vss}
T {always on, matches a leg switch} 2840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1500 0 0 {name=RF W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1470 0 0 {name=l208 sig_type=std_logic lab=n7}
C {lab_pin.sym} 3200 1530 0 0 {name=l209 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 3180 1500 0 0 {name=l210 sig_type=std_logic lab=vss}
T {filter R, pole near 500 kHz with CF} 3240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1500 0 0 {name=CF model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1470 0 0 {name=l211 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 3600 1530 0 0 {name=l212 sig_type=std_logic lab=vss}
T {filter C, about 1.4 pF} 3640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=ROH W=1 L=65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l300 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1830 0 0 {name=l301 sig_type=std_logic lab=n7}
C {lab_pin.sym} -20 1800 0 0 {name=l302 sig_type=std_logic lab=vss}
T {span to vdda, lifts code 0 near the fine branch's threshold} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=ROL W=1 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l303 sig_type=std_logic lab=n7}
C {lab_pin.sym} 400 1830 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l305 sig_type=std_logic lab=vss}
T {span to vss, about 0.65 V of vfine over the codes} 440 1840 0 0 0.2 0.2 {}
