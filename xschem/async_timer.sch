v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TRACK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=READY}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DONE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RST_N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=DELAY0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DELAY1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 280 0 0 {name=p8 lab=CKC}
C {opin.sym} -400 320 0 0 {name=p9 lab=FORCE}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {Enable while TRACK and DONE are low and RST_N is high} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=Mrstn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 10 0 1 {name=l1 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 40 0 0 {name=l3 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 120 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum inverter, static input} 210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=Mrstp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 1 {name=l5 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 110 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 140 0 0 {name=l7 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 120 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum inverter, static input} 210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=Menn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 210 0 1 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 240 0 0 {name=l11 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 120 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {three pfets in series, each 3x the nfet} 210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=Menn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 310 0 1 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 370 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 340 0 0 {name=l15 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 120 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {three pfets in series, each 3x the nfet} 210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=Menn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 410 0 1 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 470 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 440 0 0 {name=l19 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 440 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {three pfets in series, each 3x the nfet} 210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=Menp0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 1 {name=l21 sig_type=std_logic lab=en_0}
C {lab_pin.sym} 120 510 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 540 0 0 {name=l23 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 120 540 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {three pfets in series, each 3x the nfet} 210 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=Menp1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 670 0 1 {name=l25 sig_type=std_logic lab=en_1}
C {lab_pin.sym} 120 610 0 1 {name=l26 sig_type=std_logic lab=en_0}
C {lab_pin.sym} 80 640 0 0 {name=l27 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 120 640 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {three pfets in series, each 3x the nfet} 210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=Menp2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 1 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 710 0 1 {name=l30 sig_type=std_logic lab=en_1}
C {lab_pin.sym} 80 740 0 0 {name=l31 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 740 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {three pfets in series, each 3x the nfet} 210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=Mstopn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 810 0 1 {name=l33 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 120 870 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 840 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 840 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {minimum inverter} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 940 0 0 {name=Mstopp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 970 0 1 {name=l37 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 120 910 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 940 0 0 {name=l39 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 940 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum inverter} 210 930 0 0 0.2 0.2 {}
T {Clear CKC on READY, FORCE or disable} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=Mrnn0 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1110 0 1 {name=l41 sig_type=std_logic lab=RN}
C {lab_pin.sym} 120 1170 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1140 0 0 {name=l43 sig_type=std_logic lab=READY}
C {lab_pin.sym} 120 1140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {READY to CKC path, wide nfets for the fast fall} 210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=Mrnn1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1210 0 1 {name=l45 sig_type=std_logic lab=RN}
C {lab_pin.sym} 120 1270 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1240 0 0 {name=l47 sig_type=std_logic lab=FORCE_I}
C {lab_pin.sym} 120 1240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {READY to CKC path, wide nfets for the fast fall} 210 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1340 0 0 {name=Mrnn2 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1310 0 1 {name=l49 sig_type=std_logic lab=RN}
C {lab_pin.sym} 120 1370 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1340 0 0 {name=l51 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 120 1340 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {READY to CKC path, wide nfets for the fast fall} 210 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=Mrnp0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 1 {name=l53 sig_type=std_logic lab=rn_0}
C {lab_pin.sym} 1120 10 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 40 0 0 {name=l55 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1120 40 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {READY to CKC path, wide nfets for the fast fall} 1210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=Mrnp1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l57 sig_type=std_logic lab=rn_1}
C {lab_pin.sym} 1120 110 0 1 {name=l58 sig_type=std_logic lab=rn_0}
C {lab_pin.sym} 1080 140 0 0 {name=l59 sig_type=std_logic lab=FORCE_I}
C {lab_pin.sym} 1120 140 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {READY to CKC path, wide nfets for the fast fall} 1210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=Mrnp2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l61 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 210 0 1 {name=l62 sig_type=std_logic lab=rn_1}
C {lab_pin.sym} 1080 240 0 0 {name=l63 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1120 240 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {READY to CKC path, wide nfets for the fast fall} 1210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 340 0 0 {name=Mrn W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 310 0 1 {name=l65 sig_type=std_logic lab=R}
C {lab_pin.sym} 1120 370 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 340 0 0 {name=l67 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 340 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {READY to CKC path} 1210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=Mrp W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 470 0 1 {name=l69 sig_type=std_logic lab=R}
C {lab_pin.sym} 1120 410 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 440 0 0 {name=l71 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 440 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {READY to CKC path} 1210 430 0 0 0.2 0.2 {}
T {CKC latch and settling-ramp enable} 1000 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=Mqn0 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 610 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 670 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 640 0 0 {name=l75 sig_type=std_logic lab=R}
C {lab_pin.sym} 1120 640 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {reset-dominant latch, fast pull-down on R} 1210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=Mqn1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 710 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 770 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 740 0 0 {name=l79 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1120 740 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {reset-dominant latch, fast pull-down on R} 1210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 840 0 0 {name=Mqp0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 1 {name=l81 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 1120 810 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 840 0 0 {name=l83 sig_type=std_logic lab=R}
C {lab_pin.sym} 1120 840 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {reset-dominant latch, fast pull-down on R} 1210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 940 0 0 {name=Mqp1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 970 0 1 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 910 0 1 {name=l86 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 1080 940 0 0 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1120 940 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {reset-dominant latch, fast pull-down on R} 1210 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=Mqbn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1010 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1120 1070 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1040 0 0 {name=l91 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {latch feedback side} 1210 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1140 0 0 {name=Mqbn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1110 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1120 1170 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1140 0 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 1140 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {latch feedback side} 1210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1240 0 0 {name=Mqbp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1270 0 1 {name=l97 sig_type=std_logic lab=qb_0}
C {lab_pin.sym} 1120 1210 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1240 0 0 {name=l99 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 1240 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {latch feedback side} 1210 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1340 0 0 {name=Mqbp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1370 0 1 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1120 1310 0 1 {name=l102 sig_type=std_logic lab=qb_0}
C {lab_pin.sym} 1080 1340 0 0 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 1340 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {latch feedback side} 1210 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 40 0 0 {name=Mholdn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 10 0 1 {name=l105 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 2120 70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 40 0 0 {name=l107 sig_type=std_logic lab=R}
C {lab_pin.sym} 2120 40 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {settling ramp runs only while R and Q are low} 2210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=Mholdn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 110 0 1 {name=l109 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 2120 170 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 140 0 0 {name=l111 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 140 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {settling ramp runs only while R and Q are low} 2210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=Mholdp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 0 1 {name=l113 sig_type=std_logic lab=hold_0}
C {lab_pin.sym} 2120 210 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 240 0 0 {name=l115 sig_type=std_logic lab=R}
C {lab_pin.sym} 2120 240 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {settling ramp runs only while R and Q are low} 2210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=Mholdp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 370 0 1 {name=l117 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 2120 310 0 1 {name=l118 sig_type=std_logic lab=hold_0}
C {lab_pin.sym} 2080 340 0 0 {name=l119 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 340 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {settling ramp runs only while R and Q are low} 2210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=Mhsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 410 0 1 {name=l121 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 2120 470 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 440 0 0 {name=l123 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 2120 440 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {steering switch drive} 2210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 540 0 0 {name=Mhsp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l125 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 2120 510 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 540 0 0 {name=l127 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 2120 540 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {steering switch drive} 2210 530 0 0 0.2 0.2 {}
T {CKC driver} 2000 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 740 0 0 {name=Mck1n W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 710 0 1 {name=l129 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 770 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 740 0 0 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 740 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {predriver} 2210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 840 0 0 {name=Mck1p W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 870 0 1 {name=l133 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 810 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 840 0 0 {name=l135 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 840 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {predriver} 2210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 940 0 0 {name=Mck2n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 910 0 1 {name=l137 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 2120 970 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 940 0 0 {name=l139 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 940 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {drives the latch clock and 20 fF of wire} 2210 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=Mck2p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 2120 1010 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1040 0 0 {name=l143 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 1040 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives the latch clock and 20 fF of wire} 2210 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1140 0 0 {name=Mrtn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1110 0 1 {name=l145 sig_type=std_logic lab=RUN_T}
C {lab_pin.sym} 2120 1170 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1140 0 0 {name=l147 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 1140 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {timeout ramp enable} 2210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1240 0 0 {name=Mrtp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1270 0 1 {name=l149 sig_type=std_logic lab=RUN_T}
C {lab_pin.sym} 2120 1210 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1240 0 0 {name=l151 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 2120 1240 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {timeout ramp enable} 2210 1230 0 0 0.2 0.2 {}
T {Settling ramp, 2 uA into 2, 1, 4 or 3 half-delay units for DELAY 0 to 3} 3000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 40 0 0 {name=Mpres W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 70 0 1 {name=l153 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3120 10 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 40 0 0 {name=l155 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 3120 40 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {precharges the ramp in under 1 ns} 3210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 140 0 0 {name=Mrun_s W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 110 0 1 {name=l157 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3120 170 0 1 {name=l158 sig_type=std_logic lab=XS}
C {lab_pin.sym} 3080 140 0 0 {name=l159 sig_type=std_logic lab=RUN_S}
C {lab_pin.sym} 3120 140 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {series switch, small drop at 2 uA} 3210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 240 0 0 {name=Mdump_s W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 210 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 270 0 1 {name=l162 sig_type=std_logic lab=XS}
C {lab_pin.sym} 3080 240 0 0 {name=l163 sig_type=std_logic lab=HOLD_S}
C {lab_pin.sym} 3120 240 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {steers the current away while held, so XS and VBN stay put} 3210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 340 0 0 {name=Msrc_s W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 310 0 1 {name=l165 sig_type=std_logic lab=XS}
C {lab_pin.sym} 3120 370 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 340 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3120 340 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {1:1 copy of the W=1 L=2 reference, 2 uA} 3210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 440 0 0 {name=C1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 410 0 1 {name=l169 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3100 470 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {smaller than a unit by the parasitics and gate delays, so DELAY 1 gives half} 3140 430 0 0 0.2 0.2 {}
C {capa.sym} 3100 540 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 510 0 1 {name=l171 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3100 570 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {estimated wire load of the ramp node} 3140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 640 0 0 {name=Mbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 610 0 1 {name=l173 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3120 670 0 1 {name=l174 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3080 640 0 0 {name=l175 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 3120 640 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {low-Vt transmission gate, still on near the trip point at 1.62 V} 3210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 740 0 0 {name=Mbp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 770 0 1 {name=l177 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3120 710 0 1 {name=l178 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3080 740 0 0 {name=l179 sig_type=std_logic lab=D0P}
C {lab_pin.sym} 3120 740 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {low-Vt transmission gate, still on near the trip point at 1.62 V} 3210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 840 0 0 {name=C2 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 810 0 1 {name=l181 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3100 870 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {half-delay unit, 18.6 fF, in unless DELAY0} 3140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 940 0 0 {name=Mcn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 910 0 1 {name=l183 sig_type=std_logic lab=CC}
C {lab_pin.sym} 3120 970 0 1 {name=l184 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3080 940 0 0 {name=l185 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 3120 940 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {low-Vt transmission gate, still on near the trip point at 1.62 V} 3210 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1040 0 0 {name=Mcp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 1070 0 1 {name=l187 sig_type=std_logic lab=CC}
C {lab_pin.sym} 3120 1010 0 1 {name=l188 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3080 1040 0 0 {name=l189 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 3120 1040 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {low-Vt transmission gate, still on near the trip point at 1.62 V} 3210 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1140 0 0 {name=C3 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 1110 0 1 {name=l191 sig_type=std_logic lab=CC}
C {lab_pin.sym} 3100 1170 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {one of two units added by DELAY1} 3140 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1240 0 0 {name=C4 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 1210 0 1 {name=l193 sig_type=std_logic lab=CC}
C {lab_pin.sym} 3100 1270 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {one of two units added by DELAY1} 3140 1230 0 0 0.2 0.2 {}
T {Settling trip} 4000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 40 0 0 {name=Ms1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 10 0 1 {name=l195 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4120 70 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 40 0 0 {name=l197 sig_type=std_logic lab=RS}
C {lab_pin.sym} 4120 40 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {narrow pfet, trip near VDD/2, small crowbar current on the slow ramp} 4210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 140 0 0 {name=Ms1p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 170 0 1 {name=l199 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4120 110 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 140 0 0 {name=l201 sig_type=std_logic lab=RS}
C {lab_pin.sym} 4120 140 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {narrow pfet, trip near VDD/2, small crowbar current on the slow ramp} 4210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 240 0 0 {name=Ms2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 210 0 1 {name=l203 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4120 270 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 240 0 0 {name=l205 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4120 240 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {sharpens the edge} 4210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 340 0 0 {name=Ms2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 370 0 1 {name=l207 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4120 310 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 340 0 0 {name=l209 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4120 340 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {sharpens the edge} 4210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 440 0 0 {name=Ms3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 410 0 1 {name=l211 sig_type=std_logic lab=S}
C {lab_pin.sym} 4120 470 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 440 0 0 {name=l213 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4120 440 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {sets the latch} 4210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 540 0 0 {name=Ms3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 570 0 1 {name=l215 sig_type=std_logic lab=S}
C {lab_pin.sym} 4120 510 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 540 0 0 {name=l217 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4120 540 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {sets the latch} 4210 530 0 0 0.2 0.2 {}
T {Delay select} 4000 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 740 0 0 {name=Md0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 710 0 1 {name=l219 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 4120 770 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 740 0 0 {name=l221 sig_type=std_logic lab=DELAY0}
C {lab_pin.sym} 4120 740 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {static select} 4210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 840 0 0 {name=Md0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 870 0 1 {name=l223 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 4120 810 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 840 0 0 {name=l225 sig_type=std_logic lab=DELAY0}
C {lab_pin.sym} 4120 840 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {static select} 4210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 940 0 0 {name=Md0bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 910 0 1 {name=l227 sig_type=std_logic lab=D0P}
C {lab_pin.sym} 4120 970 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 940 0 0 {name=l229 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 4120 940 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {static select} 4210 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1040 0 0 {name=Md0bp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 1070 0 1 {name=l231 sig_type=std_logic lab=D0P}
C {lab_pin.sym} 4120 1010 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 1040 0 0 {name=l233 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 4120 1040 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {static select} 4210 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1140 0 0 {name=Md1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 1110 0 1 {name=l235 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 4120 1170 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 1140 0 0 {name=l237 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 4120 1140 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {static select} 4210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1240 0 0 {name=Md1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 1270 0 1 {name=l239 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 4120 1210 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 1240 0 0 {name=l241 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 4120 1240 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {static select} 4210 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1340 0 0 {name=Md1bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 1310 0 1 {name=l243 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 4120 1370 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 1340 0 0 {name=l245 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 4120 1340 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {static select} 4210 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 40 0 0 {name=Md1bp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 70 0 1 {name=l247 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 5120 10 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5080 40 0 0 {name=l249 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 5120 40 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {static select} 5210 30 0 0 0.2 0.2 {}
T {Timeout ramp, 2 uA into three units} 5000 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 240 0 0 {name=Mpret W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 270 0 1 {name=l251 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5120 210 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5080 240 0 0 {name=l253 sig_type=std_logic lab=PRE_T}
C {lab_pin.sym} 5120 240 0 1 {name=l254 sig_type=std_logic lab=VDD}
T {recharges the ramp in about 1 ns} 5210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 340 0 0 {name=Mrun_t W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 310 0 1 {name=l255 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5120 370 0 1 {name=l256 sig_type=std_logic lab=XT}
C {lab_pin.sym} 5080 340 0 0 {name=l257 sig_type=std_logic lab=RUN_T}
C {lab_pin.sym} 5120 340 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {series switch, small drop at 2 uA} 5210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 440 0 0 {name=Mdump_t W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 410 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 470 0 1 {name=l260 sig_type=std_logic lab=XT}
C {lab_pin.sym} 5080 440 0 0 {name=l261 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 5120 440 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {steers the current away while held, so XT and VBN stay put} 5210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 540 0 0 {name=Msrc_t W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 510 0 1 {name=l263 sig_type=std_logic lab=XT}
C {lab_pin.sym} 5120 570 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 540 0 0 {name=l265 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120 540 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {1:1 copy of the W=1 L=2 reference, 2 uA} 5210 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 640 0 0 {name=C5 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 610 0 1 {name=l267 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5100 670 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {one of three units that set the 30 ns timeout} 5140 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 740 0 0 {name=C6 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 710 0 1 {name=l269 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5100 770 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {one of three units that set the 30 ns timeout} 5140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 840 0 0 {name=C7 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 810 0 1 {name=l271 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5100 870 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {one of three units that set the 30 ns timeout} 5140 830 0 0 0.2 0.2 {}
C {capa.sym} 5100 940 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5100 910 0 1 {name=l273 sig_type=std_logic lab=RT}
C {lab_pin.sym} 5100 970 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {estimated wire load of the ramp node} 5140 930 0 0 0.2 0.2 {}
T {Hold the timeout ramp about 2 ns after CKC falls, so FORCE stays high that long} 5000 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1140 0 0 {name=Mw1n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 1110 0 1 {name=l275 sig_type=std_logic lab=W1}
C {lab_pin.sym} 5120 1170 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 1140 0 0 {name=l277 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 5120 1140 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {long channel, about 0.5 ns a stage} 5210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1240 0 0 {name=Mw1p W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 1270 0 1 {name=l279 sig_type=std_logic lab=W1}
C {lab_pin.sym} 5120 1210 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5080 1240 0 0 {name=l281 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 5120 1240 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {long channel, about 0.5 ns a stage} 5210 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1340 0 0 {name=Mw2n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 1310 0 1 {name=l283 sig_type=std_logic lab=W2}
C {lab_pin.sym} 5120 1370 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 1340 0 0 {name=l285 sig_type=std_logic lab=W1}
C {lab_pin.sym} 5120 1340 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {long channel, about 0.5 ns a stage} 5210 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 40 0 0 {name=Mw2p W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 70 0 1 {name=l287 sig_type=std_logic lab=W2}
C {lab_pin.sym} 6120 10 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 40 0 0 {name=l289 sig_type=std_logic lab=W1}
C {lab_pin.sym} 6120 40 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {long channel, about 0.5 ns a stage} 6210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 140 0 0 {name=Mw3n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 110 0 1 {name=l291 sig_type=std_logic lab=W3}
C {lab_pin.sym} 6120 170 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 140 0 0 {name=l293 sig_type=std_logic lab=W2}
C {lab_pin.sym} 6120 140 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {long channel, about 0.5 ns a stage} 6210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 240 0 0 {name=Mw3p W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 270 0 1 {name=l295 sig_type=std_logic lab=W3}
C {lab_pin.sym} 6120 210 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 240 0 0 {name=l297 sig_type=std_logic lab=W2}
C {lab_pin.sym} 6120 240 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {long channel, about 0.5 ns a stage} 6210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 340 0 0 {name=Mw4n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 310 0 1 {name=l299 sig_type=std_logic lab=W4}
C {lab_pin.sym} 6120 370 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 340 0 0 {name=l301 sig_type=std_logic lab=W3}
C {lab_pin.sym} 6120 340 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {long channel, about 0.5 ns a stage} 6210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 440 0 0 {name=Mw4p W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 470 0 1 {name=l303 sig_type=std_logic lab=W4}
C {lab_pin.sym} 6120 410 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 440 0 0 {name=l305 sig_type=std_logic lab=W3}
C {lab_pin.sym} 6120 440 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {long channel, about 0.5 ns a stage} 6210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 540 0 0 {name=Mpw0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 570 0 1 {name=l307 sig_type=std_logic lab=PRE_T}
C {lab_pin.sym} 6120 510 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 540 0 0 {name=l309 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 6120 540 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 6210 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 640 0 0 {name=Mpw1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 670 0 1 {name=l311 sig_type=std_logic lab=PRE_T}
C {lab_pin.sym} 6120 610 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 640 0 0 {name=l313 sig_type=std_logic lab=W4}
C {lab_pin.sym} 6120 640 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {NAND2 pull-up} 6210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 740 0 0 {name=Mnw0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 710 0 1 {name=l315 sig_type=std_logic lab=PRE_T}
C {lab_pin.sym} 6120 770 0 1 {name=l316 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6080 740 0 0 {name=l317 sig_type=std_logic lab=CKC_N}
C {lab_pin.sym} 6120 740 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {NAND2 pull-down, two in series} 6210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 840 0 0 {name=Mnw1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 810 0 1 {name=l319 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6120 870 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 840 0 0 {name=l321 sig_type=std_logic lab=W4}
C {lab_pin.sym} 6120 840 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {NAND2 pull-down, two in series} 6210 830 0 0 0.2 0.2 {}
T {Timeout trip and FORCE} 6000 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 1040 0 0 {name=Mt1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 1010 0 1 {name=l323 sig_type=std_logic lab=T1}
C {lab_pin.sym} 6120 1070 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 1040 0 0 {name=l325 sig_type=std_logic lab=RT}
C {lab_pin.sym} 6120 1040 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {narrow pfet, trip near VDD/2, small crowbar current on the slow ramp} 6210 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 1140 0 0 {name=Mt1p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 1170 0 1 {name=l327 sig_type=std_logic lab=T1}
C {lab_pin.sym} 6120 1110 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 1140 0 0 {name=l329 sig_type=std_logic lab=RT}
C {lab_pin.sym} 6120 1140 0 1 {name=l330 sig_type=std_logic lab=VDD}
T {narrow pfet, trip near VDD/2, small crowbar current on the slow ramp} 6210 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 1240 0 0 {name=Mt2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 1210 0 1 {name=l331 sig_type=std_logic lab=T2}
C {lab_pin.sym} 6120 1270 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 1240 0 0 {name=l333 sig_type=std_logic lab=T1}
C {lab_pin.sym} 6120 1240 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {sharpens the edge} 6210 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 1340 0 0 {name=Mt2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 1370 0 1 {name=l335 sig_type=std_logic lab=T2}
C {lab_pin.sym} 6120 1310 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6080 1340 0 0 {name=l337 sig_type=std_logic lab=T1}
C {lab_pin.sym} 6120 1340 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {sharpens the edge} 6210 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 40 0 0 {name=Mfn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 7120 10 0 1 {name=l339 sig_type=std_logic lab=FORCE_I}
C {lab_pin.sym} 7120 70 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7080 40 0 0 {name=l341 sig_type=std_logic lab=T2}
C {lab_pin.sym} 7120 40 0 1 {name=l342 sig_type=std_logic lab=VSS}
T {internal FORCE to the CKC reset} 7210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 140 0 0 {name=Mfp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 7120 170 0 1 {name=l343 sig_type=std_logic lab=FORCE_I}
C {lab_pin.sym} 7120 110 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7080 140 0 0 {name=l345 sig_type=std_logic lab=T2}
C {lab_pin.sym} 7120 140 0 1 {name=l346 sig_type=std_logic lab=VDD}
T {internal FORCE to the CKC reset} 7210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 240 0 0 {name=Mfon W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 7120 210 0 1 {name=l347 sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 7120 270 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7080 240 0 0 {name=l349 sig_type=std_logic lab=T2}
C {lab_pin.sym} 7120 240 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {drives the logic's receiver and 20 fF of wire} 7210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 340 0 0 {name=Mfop W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 7120 370 0 1 {name=l351 sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 7120 310 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7080 340 0 0 {name=l353 sig_type=std_logic lab=T2}
C {lab_pin.sym} 7120 340 0 1 {name=l354 sig_type=std_logic lab=VDD}
T {drives the logic's receiver and 20 fF of wire} 7210 330 0 0 0.2 0.2 {}
