v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=TOP}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=LINE}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=BOTTOM}
T {unit of the array, 5 x 5 um, about 53 fF} 250 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -10 0 0 {name=l8 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 -40 0 0 {name=l11 sig_type=std_logic lab=VREFP}
T {settles the bottom plate well within 10 ns at ss_cold on the 1.2 V of gate drive that VREFP leaves it} 50 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 0 {name=l12 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} -20 140 0 0 {name=l13 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 20 140 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {full VDD of gate drive, so half the pfet width settles as fast} 50 180 0 0 0.15 0.15 {}
