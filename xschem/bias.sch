v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=VBP}
C {opin.sym} -200 40 0 0 {name=p2 lab=VBN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP0 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 130 0 0 {name=l0_D lab=VBP}
C {lab_pin.sym} 80 100 0 0 {name=l0_G lab=VBP}
C {lab_pin.sym} 120 70 0 0 {name=l0_S lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l0_B lab=VDD}
T {reference diode unit, the same W 1 L 1 unit as every mirror on VBP} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 130 0 0 {name=l1_D lab=VBP}
C {lab_pin.sym} 420 100 0 0 {name=l1_G lab=VBP}
C {lab_pin.sym} 460 70 0 0 {name=l1_S lab=VDD}
C {lab_pin.sym} 460 100 0 0 {name=l1_B lab=VDD}
T {reference diode unit, the same W 1 L 1 unit as every mirror on VBP} 380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 100 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 70 0 0 {name=l2_P lab=VBP}
C {lab_pin.sym} 780 130 0 0 {name=l2_M lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l2_B lab=VSS}
T {400 um of high-po poly sets 2.9 uA at tt from VDD less one diode drop} 720 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MN W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 130 0 0 {name=l3_D lab=VBN}
C {lab_pin.sym} 1100 100 0 0 {name=l3_G lab=VBP}
C {lab_pin.sym} 1140 70 0 0 {name=l3_S lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l3_B lab=VDD}
T {one unit, half the reference, feeds the VBN diode} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MD W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 70 0 0 {name=l4_D lab=VBN}
C {lab_pin.sym} 1440 100 0 0 {name=l4_G lab=VBN}
C {lab_pin.sym} 1480 130 0 0 {name=l4_S lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l4_B lab=VSS}
T {VBN diode, W 1 L 2 unit for the timer mirrors, long for matching} 1400 170 0 0 0.2 0.2 {}
