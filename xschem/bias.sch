v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=16.0 L=0.5 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {MPA: core mirror diode, wide for headroom} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB W=16.0 L=0.5 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {MPB: mirror into M1} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC W=16.0 L=0.5 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {MPC: mirror into the vbn diode, slews the vbn filter cap at start-up} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 W=4.0 L=0.3 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MN2: follower, holds V(y) at Vgs of M1} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN1 W=20.0 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {MN1: threshold reference} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.35 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=vss}
T {R1: sets I = Vgs(M1)/R, tracks 1/R} 20 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MND W=0.5 L=0.3 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l24 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 780 300 0 0 {name=l25 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 820 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {MND: vbn diode, the ring fixed NMOS is 36 of it} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNE W=0.5 L=0.3 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l28 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 1180 300 0 0 {name=l29 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 1220 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {MNE: copies I into the vbp diode} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD W=1.0 L=0.3 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l32 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {MPD: vbp diode, the ring fixed PMOS is 36 of it} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSP W=0.42 L=8.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l36 sig_type=std_logic lab=st}
C {lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l39 sig_type=std_logic lab=vdda}
T {MSP: weak pull-up, long to keep its current near 2 uA} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSN W=1.0 L=0.3 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l40 sig_type=std_logic lab=st}
C {lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 1620 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l43 sig_type=std_logic lab=vss}
T {MSN: pulls st low once vbn is up} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MS1 W=0.42 L=1.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l44 sig_type=std_logic lab=g}
C {lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=st}
C {lab_pin.sym} 2020 330 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l47 sig_type=std_logic lab=vss}
T {MS1: pulls g low while the core is off} 2040 280 0 0 0.2 0.2 {}
T {vbn and vbp filters} 800 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 600 0 0 {name=Rfilter_n W=0.35 L=1350.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l49 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 800 630 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Rfilter_n: 10 MOhm, pole near 3 kHz below the jitter band, no DC current so vbn equals the diode} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mcap_n W=10.0 L=9.0 nf=1 mult=8 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Mcap_n: about 5.5 pF to vss, inverted at vbn} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 600 0 0 {name=Rfilter_p W=0.35 L=1350.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l56 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 1600 630 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Rfilter_p: 10 MOhm, pole near 3 kHz below the jitter band, no DC current so vbp equals the diode} 1620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mcap_p W=10.0 L=9.0 nf=1 mult=8 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 600 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 570 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 600 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {Mcap_p: about 5.5 pF to vdda, holds the ring's Vsg when vdda moves} 2040 580 0 0 0.2 0.2 {}
T {Start-up bypass} 800 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mbypass_n W=4.0 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l63 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 780 900 0 0 {name=l64 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 820 930 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 900 0 0 {name=l66 sig_type=std_logic lab=vss}
T {Mbypass_n: charges Mcap_n from 0 V while vbn is low} 840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mbypass_np W=4.0 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 900 0 0 {name=l68 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1220 870 0 0 {name=l69 sig_type=std_logic lab=vbn_diode}
C {lab_pin.sym} 1220 900 0 0 {name=l70 sig_type=std_logic lab=vbn_diode}
T {Mbypass_np: own well at its source, carries the last of vbn where the NMOS runs out of Vgs} 1240 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mbypass_p W=1.0 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l71 sig_type=std_logic lab=vbp_diode}
C {lab_pin.sym} 1580 900 0 0 {name=l72 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1620 930 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 900 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Mbypass_p: vbp sits low, so an NMOS alone is strongly on} 1640 880 0 0 0.2 0.2 {}
T {Timer} 800 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mtimer W=0.42 L=6.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l75 sig_type=std_logic lab=timer}
C {lab_pin.sym} 780 1200 0 0 {name=l76 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 1170 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1200 0 0 {name=l78 sig_type=std_logic lab=vdda}
T {Mtimer: about 0.1 uA from the core mirror, long to make the delay} 840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mcap_timer W=10.0 L=10.0 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 1200 0 0 {name=l80 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1220 1170 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1200 0 0 {name=l82 sig_type=std_logic lab=vdda}
T {Mcap_timer: about 0.7 pF, inverted below the trip point, opens the bypass 1.2 to 3.2 us after st falls} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Mtimer_reset W=1.0 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l83 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1580 1200 0 0 {name=l84 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 1230 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {Mtimer_reset: holds the timer empty while the start-up branch kicks} 1640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Minverter1_p W=0.42 L=1.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l87 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 780 1500 0 0 {name=l88 sig_type=std_logic lab=timer}
C {lab_pin.sym} 820 1470 0 0 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1500 0 0 {name=l90 sig_type=std_logic lab=vdda}
T {Minverter1_p: long, limits the crowbar current on the slow ramp} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Minverter1_n W=0.42 L=1.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l91 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1180 1500 0 0 {name=l92 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1220 1530 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Minverter1_n: long, limits the crowbar current on the slow ramp} 1240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Minverter2_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.34524 nrs=0.34524 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l95 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1580 1500 0 0 {name=l96 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1620 1470 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 1500 0 0 {name=l98 sig_type=std_logic lab=vdda}
T {Minverter2_p: drives the bypass PMOS gate} 1640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Minverter2_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l99 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1980 1500 0 0 {name=l100 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2020 1530 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l102 sig_type=std_logic lab=vss}
T {Minverter2_n: drives the bypass PMOS gate} 2040 1480 0 0 0.2 0.2 {}
