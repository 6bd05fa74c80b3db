v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CKC}
C {opin.sym} -200 120 0 0 {name=p4 lab=DEC}
C {opin.sym} -200 160 0 0 {name=p5 lab=READY}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 130 0 0 {name=l0_D lab=CKC_N}
C {lab_pin.sym} 80 100 0 0 {name=l0_G lab=CKC}
C {lab_pin.sym} 120 70 0 0 {name=l0_S lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l0_B lab=VDD}
T {clock inverter, W 1 drives the first-stage tail and resets, about 4 fF, in tens of ps} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MCN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 70 0 0 {name=l1_D lab=CKC_N}
C {lab_pin.sym} 420 100 0 0 {name=l1_G lab=CKC}
C {lab_pin.sym} 460 130 0 0 {name=l1_S lab=VSS}
C {lab_pin.sym} 460 100 0 0 {name=l1_B lab=VSS}
T {clock inverter pull-down, W 0.5 for a mid-supply threshold} 380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MT1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l2_D lab=TAIL1}
C {lab_pin.sym} 760 100 0 0 {name=l2_G lab=CKC_N}
C {lab_pin.sym} 800 70 0 0 {name=l2_S lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l2_B lab=VDD}
T {first-stage tail, L 0.5 limits the current so DIP and DIN take about 0.5 ns to mid-supply at tt} 720 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MI1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 130 0 0 {name=l3_D lab=DIP}
C {lab_pin.sym} 1100 100 0 0 {name=l3_G lab=INP}
C {lab_pin.sym} 1140 70 0 0 {name=l3_S lab=TAIL1}
C {lab_pin.sym} 1140 100 0 0 {name=l3_B lab=VDD}
T {PMOS input for the low preamp output level, W 2 L 0.15 puts about 3 fF on the preamp} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MI2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 130 0 0 {name=l4_D lab=DIN}
C {lab_pin.sym} 1440 100 0 0 {name=l4_G lab=INN}
C {lab_pin.sym} 1480 70 0 0 {name=l4_S lab=TAIL1}
C {lab_pin.sym} 1480 100 0 0 {name=l4_B lab=VDD}
T {input, matched to MI1} 1400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MZ1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 330 0 0 {name=l5_D lab=DIP}
C {lab_pin.sym} 80 360 0 0 {name=l5_G lab=CKC_N}
C {lab_pin.sym} 120 390 0 0 {name=l5_S lab=VSS}
C {lab_pin.sym} 120 360 0 0 {name=l5_B lab=VSS}
T {reset of DIP to VSS, W 0.5 keeps the integrating node light} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 360 0 0 {name=MZ2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 330 0 0 {name=l6_D lab=DIN}
C {lab_pin.sym} 420 360 0 0 {name=l6_G lab=CKC_N}
C {lab_pin.sym} 460 390 0 0 {name=l6_S lab=VSS}
C {lab_pin.sym} 460 360 0 0 {name=l6_B lab=VSS}
T {reset of DIN to VSS} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=MT2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 330 0 0 {name=l7_D lab=TAIL2}
C {lab_pin.sym} 760 360 0 0 {name=l7_G lab=CKC}
C {lab_pin.sym} 800 390 0 0 {name=l7_S lab=VSS}
C {lab_pin.sym} 800 360 0 0 {name=l7_B lab=VSS}
T {second-stage tail, W 0.5 so that with MX it stays weaker than MR while DIP and DIN are low} 720 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MX1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 330 0 0 {name=l8_D lab=RESET_N}
C {lab_pin.sym} 1100 360 0 0 {name=l8_G lab=SET_N}
C {lab_pin.sym} 1140 390 0 0 {name=l8_S lab=TAIL2}
C {lab_pin.sym} 1140 360 0 0 {name=l8_B lab=VSS}
T {cross-coupled pull-down, W 0.5, weaker than MR1 so the outputs wait for the first stage} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=MX2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 330 0 0 {name=l9_D lab=SET_N}
C {lab_pin.sym} 1440 360 0 0 {name=l9_G lab=RESET_N}
C {lab_pin.sym} 1480 390 0 0 {name=l9_S lab=TAIL2}
C {lab_pin.sym} 1480 360 0 0 {name=l9_B lab=VSS}
T {cross-coupled pull-down, matched to MX1} 1400 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MY1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 650 0 0 {name=l10_D lab=RESET_N}
C {lab_pin.sym} 80 620 0 0 {name=l10_G lab=SET_N}
C {lab_pin.sym} 120 590 0 0 {name=l10_S lab=VDD}
C {lab_pin.sym} 120 620 0 0 {name=l10_B lab=VDD}
T {cross-coupled pull-up, W 0.5 only holds the high side} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 620 0 0 {name=MY2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 650 0 0 {name=l11_D lab=SET_N}
C {lab_pin.sym} 420 620 0 0 {name=l11_G lab=RESET_N}
C {lab_pin.sym} 460 590 0 0 {name=l11_S lab=VDD}
C {lab_pin.sym} 460 620 0 0 {name=l11_B lab=VDD}
T {cross-coupled pull-up, matched to MY1} 380 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 620 0 0 {name=MR1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 650 0 0 {name=l12_D lab=RESET_N}
C {lab_pin.sym} 760 620 0 0 {name=l12_G lab=DIP}
C {lab_pin.sym} 800 590 0 0 {name=l12_S lab=VDD}
C {lab_pin.sym} 800 620 0 0 {name=l12_B lab=VDD}
T {holds RESET_N high until DIP rises, W 3 outweighs the MX1 and MT2 stack} 720 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 620 0 0 {name=MR2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 650 0 0 {name=l13_D lab=SET_N}
C {lab_pin.sym} 1100 620 0 0 {name=l13_G lab=DIN}
C {lab_pin.sym} 1140 590 0 0 {name=l13_S lab=VDD}
C {lab_pin.sym} 1140 620 0 0 {name=l13_B lab=VDD}
T {holds SET_N high until DIN rises} 1060 690 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1460 620 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 620 0 0 {name=l14_A lab=SET_N}
C {lab_pin.sym} 1500 620 0 0 {name=l14_Y lab=SET}
T {inv_1 on each dynamic output, equal loads so neither side is favoured} 1400 690 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 880 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 880 0 0 {name=l15_A lab=RESET_N}
C {lab_pin.sym} 140 880 0 0 {name=l15_Y lab=RESET}
T {inv_1 on each dynamic output, equal loads so neither side is favoured} 40 950 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 440 880 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 860 0 0 {name=l16_A lab=SET}
C {lab_pin.sym} 380 900 0 0 {name=l16_B lab=DEC}
C {lab_pin.sym} 500 880 0 0 {name=l16_Y lab=DEC_N}
T {nor2_1 set-reset latch, holds DEC through the reset phase} 380 950 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 780 880 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 860 0 0 {name=l17_A lab=RESET}
C {lab_pin.sym} 720 900 0 0 {name=l17_B lab=DEC_N}
C {lab_pin.sym} 840 880 0 0 {name=l17_Y lab=DEC}
T {nor2_1, other half of the latch, drives DEC to the logic} 720 950 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 1120 880 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 820 0 0 {name=l18_A1 lab=SET}
C {lab_pin.sym} 1040 860 0 0 {name=l18_A2 lab=DEC}
C {lab_pin.sym} 1040 900 0 0 {name=l18_B1 lab=RESET}
C {lab_pin.sym} 1040 940 0 0 {name=l18_B2 lab=DEC_N}
C {lab_pin.sym} 1200 880 0 0 {name=l18_X lab=READY}
T {a22o_1, READY high only once DEC agrees with the decided side} 1060 950 0 0 0.2 0.2 {}
