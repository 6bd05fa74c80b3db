v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 20 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {1600 um2 of inverted gate, about 12 pF each, 4 give 48 pF; 5 um fingers keep the channel short} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l8 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {as M1} 250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {as M1} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=400 L=4 nf=80 mult=1 model=nfet_01v8 spiceprefix=X ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l16 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {as M1} 650 40 0 0 0.15 0.15 {}
