v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=TOP}
C {iopin.sym} -800 -860 0 0 {name=p2 lab=T0}
C {iopin.sym} -800 -820 0 0 {name=p3 lab=T1}
C {iopin.sym} -800 -780 0 0 {name=p4 lab=T2}
C {iopin.sym} -800 -740 0 0 {name=p5 lab=T3}
C {iopin.sym} -800 -700 0 0 {name=p6 lab=T4}
C {iopin.sym} -800 -660 0 0 {name=p7 lab=T5}
C {iopin.sym} -800 -620 0 0 {name=p8 lab=T6}
C {iopin.sym} -800 -580 0 0 {name=p9 lab=T7}
C {iopin.sym} -800 -540 0 0 {name=p10 lab=T8}
C {iopin.sym} -800 -500 0 0 {name=p11 lab=T9}
C {iopin.sym} -800 -460 0 0 {name=p12 lab=T10}
C {iopin.sym} -800 -420 0 0 {name=p13 lab=T11}
C {iopin.sym} -800 -380 0 0 {name=p14 lab=T12}
C {iopin.sym} -800 -340 0 0 {name=p15 lab=T13}
C {iopin.sym} -800 -300 0 0 {name=p16 lab=T14}
C {iopin.sym} -800 -260 0 0 {name=p17 lab=T15}
C {ipin.sym} -800 -220 0 0 {name=p18 lab=C0}
C {ipin.sym} -800 -180 0 0 {name=p19 lab=C1}
C {ipin.sym} -800 -140 0 0 {name=p20 lab=C2}
C {ipin.sym} -800 -100 0 0 {name=p21 lab=C3}
C {iopin.sym} -800 -60 0 0 {name=p22 lab=VDD}
C {iopin.sym} -800 -20 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -900 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -930 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -500 -870 0 0 {name=l2 sig_type=std_logic lab=BOTTOM}
T {the same unit as the array} -450 -860 0 0 0.15 0.15 {}
T {Code complements} -560 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -500 -700 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -700 0 0 {name=l3 sig_type=std_logic lab=C0}
C {lab_pin.sym} -460 -700 0 0 {name=l4 sig_type=std_logic lab=C0_N}
T {minimum inverter} -450 -670 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -620 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -620 0 0 {name=l5 sig_type=std_logic lab=C1}
C {lab_pin.sym} -460 -620 0 0 {name=l6 sig_type=std_logic lab=C1_N}
T {as x1} -450 -590 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -540 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -540 0 0 {name=l7 sig_type=std_logic lab=C2}
C {lab_pin.sym} -460 -540 0 0 {name=l8 sig_type=std_logic lab=C2_N}
T {as x1} -450 -510 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -460 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -460 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} -460 -460 0 0 {name=l10 sig_type=std_logic lab=C3_N}
T {as x1} -450 -430 0 0 0.15 0.15 {}
T {One-hot predecode: A from C1 C0 selects within a group, B from C3 C2 selects the group} -560 -320 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} -500 -260 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -280 0 0 {name=l11 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -560 -240 0 0 {name=l12 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -440 -260 0 0 {name=l13 sig_type=std_logic lab=A0_N}
T {drives four pfet gates} -450 -230 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 -260 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -260 0 0 {name=l14 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} -260 -260 0 0 {name=l15 sig_type=std_logic lab=A0}
T {drives four nfet gates} -250 -230 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 -160 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -180 0 0 {name=l16 sig_type=std_logic lab=C0}
C {lab_pin.sym} -560 -140 0 0 {name=l17 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -440 -160 0 0 {name=l18 sig_type=std_logic lab=A1_N}
T {as x5} -450 -130 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 -160 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -160 0 0 {name=l19 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} -260 -160 0 0 {name=l20 sig_type=std_logic lab=A1}
T {as x6} -250 -130 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 -60 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -80 0 0 {name=l21 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -560 -40 0 0 {name=l22 sig_type=std_logic lab=C1}
C {lab_pin.sym} -440 -60 0 0 {name=l23 sig_type=std_logic lab=A2_N}
T {as x5} -450 -30 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 -60 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -60 0 0 {name=l24 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} -260 -60 0 0 {name=l25 sig_type=std_logic lab=A2}
T {as x6} -250 -30 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 40 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 20 0 0 {name=l26 sig_type=std_logic lab=C0}
C {lab_pin.sym} -560 60 0 0 {name=l27 sig_type=std_logic lab=C1}
C {lab_pin.sym} -440 40 0 0 {name=l28 sig_type=std_logic lab=A3_N}
T {as x5} -450 70 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 40 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 40 0 0 {name=l29 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} -260 40 0 0 {name=l30 sig_type=std_logic lab=A3}
T {as x6} -250 70 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 140 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 120 0 0 {name=l31 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -560 160 0 0 {name=l32 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} -440 140 0 0 {name=l33 sig_type=std_logic lab=B0_N}
T {as x5} -450 170 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 140 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 140 0 0 {name=l34 sig_type=std_logic lab=B0_N}
C {lab_pin.sym} -260 140 0 0 {name=l35 sig_type=std_logic lab=B0}
T {as x6} -250 170 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 240 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 220 0 0 {name=l36 sig_type=std_logic lab=C2}
C {lab_pin.sym} -560 260 0 0 {name=l37 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} -440 240 0 0 {name=l38 sig_type=std_logic lab=B1_N}
T {as x5} -450 270 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 240 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 240 0 0 {name=l39 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} -260 240 0 0 {name=l40 sig_type=std_logic lab=B1}
T {as x6} -250 270 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 340 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 320 0 0 {name=l41 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -560 360 0 0 {name=l42 sig_type=std_logic lab=C3}
C {lab_pin.sym} -440 340 0 0 {name=l43 sig_type=std_logic lab=B2_N}
T {as x5} -450 370 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 340 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 340 0 0 {name=l44 sig_type=std_logic lab=B2_N}
C {lab_pin.sym} -260 340 0 0 {name=l45 sig_type=std_logic lab=B2}
T {as x6} -250 370 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -500 440 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 420 0 0 {name=l46 sig_type=std_logic lab=C2}
C {lab_pin.sym} -560 460 0 0 {name=l47 sig_type=std_logic lab=C3}
C {lab_pin.sym} -440 440 0 0 {name=l48 sig_type=std_logic lab=B3_N}
T {as x5} -450 470 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -300 440 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 440 0 0 {name=l49 sig_type=std_logic lab=B3_N}
C {lab_pin.sym} -260 440 0 0 {name=l50 sig_type=std_logic lab=B3}
T {as x6} -250 470 0 0 0.15 0.15 {}
T {Tap tree: a 4:1 pass gate in each group of four taps, then a 4:1 into the bottom plate} 300 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -900 0 0 {name=M1 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -930 0 0 {name=l51 sig_type=std_logic lab=G0}
C {lab_pin.sym} 480 -900 0 0 {name=l52 sig_type=std_logic lab=A0}
C {lab_pin.sym} 520 -870 0 0 {name=l53 sig_type=std_logic lab=T0}
C {lab_pin.sym} 520 -900 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {lvt for the taps up to 0.8 V at ss_cold; the nfet carries the large step to the mid taps} 550 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=M2 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -870 0 0 {name=l55 sig_type=std_logic lab=G0}
C {lab_pin.sym} 780 -900 0 0 {name=l56 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 820 -930 0 0 {name=l57 sig_type=std_logic lab=T0}
C {lab_pin.sym} 820 -900 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {lvt at its least length, for the taps above 0.8 V} 850 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -780 0 0 {name=M3 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -810 0 0 {name=l59 sig_type=std_logic lab=G0}
C {lab_pin.sym} 480 -780 0 0 {name=l60 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 -750 0 0 {name=l61 sig_type=std_logic lab=T1}
C {lab_pin.sym} 520 -780 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {as M1} 550 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -780 0 0 {name=M4 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -750 0 0 {name=l63 sig_type=std_logic lab=G0}
C {lab_pin.sym} 780 -780 0 0 {name=l64 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 820 -810 0 0 {name=l65 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 -780 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {as M2} 850 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -660 0 0 {name=M5 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -690 0 0 {name=l67 sig_type=std_logic lab=G0}
C {lab_pin.sym} 480 -660 0 0 {name=l68 sig_type=std_logic lab=A2}
C {lab_pin.sym} 520 -630 0 0 {name=l69 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 -660 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {as M1} 550 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=M6 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -630 0 0 {name=l71 sig_type=std_logic lab=G0}
C {lab_pin.sym} 780 -660 0 0 {name=l72 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 820 -690 0 0 {name=l73 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 -660 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {as M2} 850 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -540 0 0 {name=M7 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -570 0 0 {name=l75 sig_type=std_logic lab=G0}
C {lab_pin.sym} 480 -540 0 0 {name=l76 sig_type=std_logic lab=A3}
C {lab_pin.sym} 520 -510 0 0 {name=l77 sig_type=std_logic lab=T3}
C {lab_pin.sym} 520 -540 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {as M1} 550 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -540 0 0 {name=M8 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -510 0 0 {name=l79 sig_type=std_logic lab=G0}
C {lab_pin.sym} 780 -540 0 0 {name=l80 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 820 -570 0 0 {name=l81 sig_type=std_logic lab=T3}
C {lab_pin.sym} 820 -540 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {as M2} 850 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -420 0 0 {name=M9 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -450 0 0 {name=l83 sig_type=std_logic lab=G1}
C {lab_pin.sym} 480 -420 0 0 {name=l84 sig_type=std_logic lab=A0}
C {lab_pin.sym} 520 -390 0 0 {name=l85 sig_type=std_logic lab=T4}
C {lab_pin.sym} 520 -420 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {as M1} 550 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=M10 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -390 0 0 {name=l87 sig_type=std_logic lab=G1}
C {lab_pin.sym} 780 -420 0 0 {name=l88 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 820 -450 0 0 {name=l89 sig_type=std_logic lab=T4}
C {lab_pin.sym} 820 -420 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {as M2} 850 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=M11 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 0 {name=l91 sig_type=std_logic lab=G1}
C {lab_pin.sym} 480 -300 0 0 {name=l92 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 -270 0 0 {name=l93 sig_type=std_logic lab=T5}
C {lab_pin.sym} 520 -300 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {as M1} 550 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M12 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -270 0 0 {name=l95 sig_type=std_logic lab=G1}
C {lab_pin.sym} 780 -300 0 0 {name=l96 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 820 -330 0 0 {name=l97 sig_type=std_logic lab=T5}
C {lab_pin.sym} 820 -300 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {as M2} 850 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -180 0 0 {name=M13 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -210 0 0 {name=l99 sig_type=std_logic lab=G1}
C {lab_pin.sym} 480 -180 0 0 {name=l100 sig_type=std_logic lab=A2}
C {lab_pin.sym} 520 -150 0 0 {name=l101 sig_type=std_logic lab=T6}
C {lab_pin.sym} 520 -180 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {as M1} 550 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -180 0 0 {name=M14 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -150 0 0 {name=l103 sig_type=std_logic lab=G1}
C {lab_pin.sym} 780 -180 0 0 {name=l104 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 820 -210 0 0 {name=l105 sig_type=std_logic lab=T6}
C {lab_pin.sym} 820 -180 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {as M2} 850 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 0 {name=M15 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -90 0 0 {name=l107 sig_type=std_logic lab=G1}
C {lab_pin.sym} 480 -60 0 0 {name=l108 sig_type=std_logic lab=A3}
C {lab_pin.sym} 520 -30 0 0 {name=l109 sig_type=std_logic lab=T7}
C {lab_pin.sym} 520 -60 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {as M1} 550 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=M16 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l111 sig_type=std_logic lab=G1}
C {lab_pin.sym} 780 -60 0 0 {name=l112 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 820 -90 0 0 {name=l113 sig_type=std_logic lab=T7}
C {lab_pin.sym} 820 -60 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {as M2} 850 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M17 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l115 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 60 0 0 {name=l116 sig_type=std_logic lab=A0}
C {lab_pin.sym} 520 90 0 0 {name=l117 sig_type=std_logic lab=T8}
C {lab_pin.sym} 520 60 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {as M1} 550 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=M18 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 90 0 0 {name=l119 sig_type=std_logic lab=G2}
C {lab_pin.sym} 780 60 0 0 {name=l120 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 820 30 0 0 {name=l121 sig_type=std_logic lab=T8}
C {lab_pin.sym} 820 60 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {as M2} 850 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 180 0 0 {name=M19 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 150 0 0 {name=l123 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 180 0 0 {name=l124 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 210 0 0 {name=l125 sig_type=std_logic lab=T9}
C {lab_pin.sym} 520 180 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {as M1} 550 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 180 0 0 {name=M20 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 210 0 0 {name=l127 sig_type=std_logic lab=G2}
C {lab_pin.sym} 780 180 0 0 {name=l128 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 820 150 0 0 {name=l129 sig_type=std_logic lab=T9}
C {lab_pin.sym} 820 180 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {as M2} 850 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M21 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 0 {name=l131 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 300 0 0 {name=l132 sig_type=std_logic lab=A2}
C {lab_pin.sym} 520 330 0 0 {name=l133 sig_type=std_logic lab=T10}
C {lab_pin.sym} 520 300 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {as M1} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M22 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 330 0 0 {name=l135 sig_type=std_logic lab=G2}
C {lab_pin.sym} 780 300 0 0 {name=l136 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 820 270 0 0 {name=l137 sig_type=std_logic lab=T10}
C {lab_pin.sym} 820 300 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {as M2} 850 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 420 0 0 {name=M23 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 390 0 0 {name=l139 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 420 0 0 {name=l140 sig_type=std_logic lab=A3}
C {lab_pin.sym} 520 450 0 0 {name=l141 sig_type=std_logic lab=T11}
C {lab_pin.sym} 520 420 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {as M1} 550 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 420 0 0 {name=M24 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 450 0 0 {name=l143 sig_type=std_logic lab=G2}
C {lab_pin.sym} 780 420 0 0 {name=l144 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 820 390 0 0 {name=l145 sig_type=std_logic lab=T11}
C {lab_pin.sym} 820 420 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {as M2} 850 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 540 0 0 {name=M25 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 510 0 0 {name=l147 sig_type=std_logic lab=G3}
C {lab_pin.sym} 480 540 0 0 {name=l148 sig_type=std_logic lab=A0}
C {lab_pin.sym} 520 570 0 0 {name=l149 sig_type=std_logic lab=T12}
C {lab_pin.sym} 520 540 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {as M1} 550 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 540 0 0 {name=M26 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l151 sig_type=std_logic lab=G3}
C {lab_pin.sym} 780 540 0 0 {name=l152 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 820 510 0 0 {name=l153 sig_type=std_logic lab=T12}
C {lab_pin.sym} 820 540 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {as M2} 850 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 660 0 0 {name=M27 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 630 0 0 {name=l155 sig_type=std_logic lab=G3}
C {lab_pin.sym} 480 660 0 0 {name=l156 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 690 0 0 {name=l157 sig_type=std_logic lab=T13}
C {lab_pin.sym} 520 660 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {as M1} 550 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 660 0 0 {name=M28 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 690 0 0 {name=l159 sig_type=std_logic lab=G3}
C {lab_pin.sym} 780 660 0 0 {name=l160 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 820 630 0 0 {name=l161 sig_type=std_logic lab=T13}
C {lab_pin.sym} 820 660 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {as M2} 850 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 780 0 0 {name=M29 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 750 0 0 {name=l163 sig_type=std_logic lab=G3}
C {lab_pin.sym} 480 780 0 0 {name=l164 sig_type=std_logic lab=A2}
C {lab_pin.sym} 520 810 0 0 {name=l165 sig_type=std_logic lab=T14}
C {lab_pin.sym} 520 780 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {as M1} 550 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=M30 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 810 0 0 {name=l167 sig_type=std_logic lab=G3}
C {lab_pin.sym} 780 780 0 0 {name=l168 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 820 750 0 0 {name=l169 sig_type=std_logic lab=T14}
C {lab_pin.sym} 820 780 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {as M2} 850 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=M31 W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2175 as=0.435 pd=1.83 ps=3.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 0 {name=l171 sig_type=std_logic lab=G3}
C {lab_pin.sym} 480 900 0 0 {name=l172 sig_type=std_logic lab=A3}
C {lab_pin.sym} 520 930 0 0 {name=l173 sig_type=std_logic lab=T15}
C {lab_pin.sym} 520 900 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {as M1} 550 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M32 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 930 0 0 {name=l175 sig_type=std_logic lab=G3}
C {lab_pin.sym} 780 900 0 0 {name=l176 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 820 870 0 0 {name=l177 sig_type=std_logic lab=T15}
C {lab_pin.sym} 820 900 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {as M2} 850 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1020 0 0 {name=M33 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1885 as=0.377 pd=1.73 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 990 0 0 {name=l179 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1020 0 0 {name=l180 sig_type=std_logic lab=B0}
C {lab_pin.sym} 520 1050 0 0 {name=l181 sig_type=std_logic lab=G0}
C {lab_pin.sym} 520 1020 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {a little narrower than the group gates: every root gate loads the bottom plate, which ss_hot feels} 550 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1020 0 0 {name=M34 W=3.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.5075 as=1.015 pd=2.83 ps=5.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1050 0 0 {name=l183 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1020 0 0 {name=l184 sig_type=std_logic lab=B0_N}
C {lab_pin.sym} 820 990 0 0 {name=l185 sig_type=std_logic lab=G0}
C {lab_pin.sym} 820 1020 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {as M33, the pfet in the same ratio} 850 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1140 0 0 {name=M35 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1885 as=0.377 pd=1.73 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1110 0 0 {name=l187 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1140 0 0 {name=l188 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 1170 0 0 {name=l189 sig_type=std_logic lab=G1}
C {lab_pin.sym} 520 1140 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {as M33} 550 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1140 0 0 {name=M36 W=3.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.5075 as=1.015 pd=2.83 ps=5.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 0 {name=l191 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1140 0 0 {name=l192 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 820 1110 0 0 {name=l193 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 1140 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {as M34} 850 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1260 0 0 {name=M37 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1885 as=0.377 pd=1.73 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1230 0 0 {name=l195 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1260 0 0 {name=l196 sig_type=std_logic lab=B2}
C {lab_pin.sym} 520 1290 0 0 {name=l197 sig_type=std_logic lab=G2}
C {lab_pin.sym} 520 1260 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {as M33} 550 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1260 0 0 {name=M38 W=3.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.5075 as=1.015 pd=2.83 ps=5.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1290 0 0 {name=l199 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1260 0 0 {name=l200 sig_type=std_logic lab=B2_N}
C {lab_pin.sym} 820 1230 0 0 {name=l201 sig_type=std_logic lab=G2}
C {lab_pin.sym} 820 1260 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {as M34} 850 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1380 0 0 {name=M39 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1885 as=0.377 pd=1.73 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1350 0 0 {name=l203 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1380 0 0 {name=l204 sig_type=std_logic lab=B3}
C {lab_pin.sym} 520 1410 0 0 {name=l205 sig_type=std_logic lab=G3}
C {lab_pin.sym} 520 1380 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {as M33} 550 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1380 0 0 {name=M40 W=3.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.5075 as=1.015 pd=2.83 ps=5.66 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1410 0 0 {name=l207 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1380 0 0 {name=l208 sig_type=std_logic lab=B3_N}
C {lab_pin.sym} 820 1350 0 0 {name=l209 sig_type=std_logic lab=G3}
C {lab_pin.sym} 820 1380 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {as M34} 850 1420 0 0 0.15 0.15 {}
