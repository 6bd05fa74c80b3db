v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} -100 -200 0 0 {name=R1 W=2 L=32 model=res_generic_m1 mult=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -170 0 0 {name=l2 sig_type=std_logic lab=GATE}
T {16 squares of metal1, about 2 ohm: in series with the gates it damps the ringing of the supply pins' 1 nH against the decap} -80 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1600 um2 of inverted gate, about 12 pF each, 8 give about 96 pF between VDD and VSS; 5 um fingers keep the channel short} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {as M1} 250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {as M1} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {as M1} 650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {as M1} 850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {as M1} 1050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {as M1} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {as M1} 1450 40 0 0 0.15 0.15 {}
