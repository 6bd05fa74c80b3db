v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {opin.sym} -200 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MT0 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 130 0 0 {name=l0_D lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=l0_G lab=VBP}
C {lab_pin.sym} 120 70 0 0 {name=l0_S lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l0_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=MT1 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 130 0 0 {name=l1_D lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=l1_G lab=VBP}
C {lab_pin.sym} 460 70 0 0 {name=l1_S lab=VDD}
C {lab_pin.sym} 460 100 0 0 {name=l1_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 0 {name=MT2 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 130 0 0 {name=l2_D lab=TAIL}
C {lab_pin.sym} 760 100 0 0 {name=l2_G lab=VBP}
C {lab_pin.sym} 800 70 0 0 {name=l2_S lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l2_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 720 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MT3 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 130 0 0 {name=l3_D lab=TAIL}
C {lab_pin.sym} 1100 100 0 0 {name=l3_G lab=VBP}
C {lab_pin.sym} 1140 70 0 0 {name=l3_S lab=VDD}
C {lab_pin.sym} 1140 100 0 0 {name=l3_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MT4 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 130 0 0 {name=l4_D lab=TAIL}
C {lab_pin.sym} 1440 100 0 0 {name=l4_G lab=VBP}
C {lab_pin.sym} 1480 70 0 0 {name=l4_S lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l4_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 1400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MT5 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 130 0 0 {name=l5_D lab=TAIL}
C {lab_pin.sym} 1780 100 0 0 {name=l5_G lab=VBP}
C {lab_pin.sym} 1820 70 0 0 {name=l5_S lab=VDD}
C {lab_pin.sym} 1820 100 0 0 {name=l5_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 1740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 360 0 0 {name=MT6 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 390 0 0 {name=l6_D lab=TAIL}
C {lab_pin.sym} 80 360 0 0 {name=l6_G lab=VBP}
C {lab_pin.sym} 120 330 0 0 {name=l6_S lab=VDD}
C {lab_pin.sym} 120 360 0 0 {name=l6_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 360 0 0 {name=MT7 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 390 0 0 {name=l7_D lab=TAIL}
C {lab_pin.sym} 420 360 0 0 {name=l7_G lab=VBP}
C {lab_pin.sym} 460 330 0 0 {name=l7_S lab=VDD}
C {lab_pin.sym} 460 360 0 0 {name=l7_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 360 0 0 {name=MT8 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 390 0 0 {name=l8_D lab=TAIL}
C {lab_pin.sym} 760 360 0 0 {name=l8_G lab=VBP}
C {lab_pin.sym} 800 330 0 0 {name=l8_S lab=VDD}
C {lab_pin.sym} 800 360 0 0 {name=l8_B lab=VDD}
T {tail unit, 9 units against the 2 of the bias diode give 4.5 x its current, 13 uA at tt} 720 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 360 0 0 {name=M1 W=6 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 390 0 0 {name=l9_D lab=OUTN}
C {lab_pin.sym} 1100 360 0 0 {name=l9_G lab=INP}
C {lab_pin.sym} 1140 330 0 0 {name=l9_S lab=TAIL}
C {lab_pin.sym} 1140 360 0 0 {name=l9_B lab=VDD}
T {input, W 6: gain against top-plate load (dac_attenuation), L 0.5 for output resistance, body at VDD lifts TAIL for drain headroom} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 360 0 0 {name=M2 W=6 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 390 0 0 {name=l10_D lab=OUTP}
C {lab_pin.sym} 1440 360 0 0 {name=l10_G lab=INN}
C {lab_pin.sym} 1480 330 0 0 {name=l10_S lab=TAIL}
C {lab_pin.sym} 1480 360 0 0 {name=l10_B lab=VDD}
T {input, matched to M1} 1400 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 360 0 0 {name=R1 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 330 0 0 {name=l11_P lab=OUTN}
C {lab_pin.sym} 1800 390 0 0 {name=l11_M lab=VSS}
C {lab_pin.sym} 1780 360 0 0 {name=l11_B lab=VSS}
T {load, 140 um of high-po poly carries the half current less the bleed, output near 0.49 V at tt} 1740 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 620 0 0 {name=R2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 590 0 0 {name=l12_P lab=OUTP}
C {lab_pin.sym} 100 650 0 0 {name=l12_M lab=VSS}
C {lab_pin.sym} 80 620 0 0 {name=l12_B lab=VSS}
T {load, matched to R1} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 620 0 0 {name=MF W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 650 0 0 {name=l13_D lab=BLEED}
C {lab_pin.sym} 420 620 0 0 {name=l13_G lab=VBP}
C {lab_pin.sym} 460 590 0 0 {name=l13_S lab=VDD}
C {lab_pin.sym} 460 620 0 0 {name=l13_B lab=VDD}
T {one tail unit feeds the bleed diode} 380 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 620 0 0 {name=MD W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 590 0 0 {name=l14_D lab=BLEED}
C {lab_pin.sym} 760 620 0 0 {name=l14_G lab=BLEED}
C {lab_pin.sym} 800 650 0 0 {name=l14_S lab=VSS}
C {lab_pin.sym} 800 620 0 0 {name=l14_B lab=VSS}
T {bleed diode, W 1 L 2 unit, long for matching and output resistance} 720 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=MBP0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 590 0 0 {name=l15_D lab=OUTP}
C {lab_pin.sym} 1100 620 0 0 {name=l15_G lab=BLEED}
C {lab_pin.sym} 1140 650 0 0 {name=l15_S lab=VSS}
C {lab_pin.sym} 1140 620 0 0 {name=l15_B lab=VSS}
T {bleed unit, two a side take 2 of the 4.5 units of half current, so the load and the gain can be larger} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 620 0 0 {name=MBP1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 590 0 0 {name=l16_D lab=OUTP}
C {lab_pin.sym} 1440 620 0 0 {name=l16_G lab=BLEED}
C {lab_pin.sym} 1480 650 0 0 {name=l16_S lab=VSS}
C {lab_pin.sym} 1480 620 0 0 {name=l16_B lab=VSS}
T {bleed unit, two a side take 2 of the 4.5 units of half current, so the load and the gain can be larger} 1400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=MBN0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 590 0 0 {name=l17_D lab=OUTN}
C {lab_pin.sym} 1780 620 0 0 {name=l17_G lab=BLEED}
C {lab_pin.sym} 1820 650 0 0 {name=l17_S lab=VSS}
C {lab_pin.sym} 1820 620 0 0 {name=l17_B lab=VSS}
T {bleed unit, two a side take 2 of the 4.5 units of half current, so the load and the gain can be larger} 1740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=MBN1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 850 0 0 {name=l18_D lab=OUTN}
C {lab_pin.sym} 80 880 0 0 {name=l18_G lab=BLEED}
C {lab_pin.sym} 120 910 0 0 {name=l18_S lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l18_B lab=VSS}
T {bleed unit, two a side take 2 of the 4.5 units of half current, so the load and the gain can be larger} 40 950 0 0 0.2 0.2 {}
