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
C {lab_pin.sym} -500 -930 0 0 {name=l24 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -500 -870 0 0 {name=l25 sig_type=std_logic lab=BOTTOM}
T {the same unit as the array} -450 -860 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -700 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -700 0 0 {name=l26 sig_type=std_logic lab=C0}
C {lab_pin.sym} -460 -700 0 0 {name=l27 sig_type=std_logic lab=C0_N}
T {code complement} -450 -660 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -620 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -620 0 0 {name=l28 sig_type=std_logic lab=C1}
C {lab_pin.sym} -460 -620 0 0 {name=l29 sig_type=std_logic lab=C1_N}
T {as x1} -450 -580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -540 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -540 0 0 {name=l30 sig_type=std_logic lab=C2}
C {lab_pin.sym} -460 -540 0 0 {name=l31 sig_type=std_logic lab=C2_N}
T {as x1} -450 -500 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} -500 -460 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -460 0 0 {name=l32 sig_type=std_logic lab=C3}
C {lab_pin.sym} -460 -460 0 0 {name=l33 sig_type=std_logic lab=C3_N}
T {as x1} -450 -420 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 -900 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -960 0 0 {name=l34 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 -920 0 0 {name=l35 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 -880 0 0 {name=l36 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 -840 0 0 {name=l37 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 -900 0 0 {name=l38 sig_type=std_logic lab=SELECT_N0}
T {one-hot decode of the tap} 50 -860 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 -900 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -900 0 0 {name=l39 sig_type=std_logic lab=SELECT_N0}
C {lab_pin.sym} 240 -900 0 0 {name=l40 sig_type=std_logic lab=SELECT0}
T {drives the nfet of the tap switch} 250 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -900 0 0 {name=M1 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -930 0 0 {name=l41 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 -900 0 0 {name=l42 sig_type=std_logic lab=SELECT0}
C {lab_pin.sym} 520 -870 0 0 {name=l43 sig_type=std_logic lab=T0}
C {lab_pin.sym} 520 -900 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {lvt for the taps up to 0.8 V at ss_cold; two fingers share the drain to halve the bottom-plate load} 550 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=M2 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -870 0 0 {name=l45 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 -900 0 0 {name=l46 sig_type=std_logic lab=SELECT_N0}
C {lab_pin.sym} 820 -930 0 0 {name=l47 sig_type=std_logic lab=T0}
C {lab_pin.sym} 820 -900 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {lvt at its least length for the taps above 0.8 V; wider would add more load than it saves} 850 -860 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 -660 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -720 0 0 {name=l49 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 -680 0 0 {name=l50 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 -640 0 0 {name=l51 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 -600 0 0 {name=l52 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 -660 0 0 {name=l53 sig_type=std_logic lab=SELECT_N1}
T {as x10} 50 -620 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 -660 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -660 0 0 {name=l54 sig_type=std_logic lab=SELECT_N1}
C {lab_pin.sym} 240 -660 0 0 {name=l55 sig_type=std_logic lab=SELECT1}
T {as x11} 250 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -660 0 0 {name=M3 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -690 0 0 {name=l56 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 -660 0 0 {name=l57 sig_type=std_logic lab=SELECT1}
C {lab_pin.sym} 520 -630 0 0 {name=l58 sig_type=std_logic lab=T1}
C {lab_pin.sym} 520 -660 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {as M1} 550 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=M4 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -630 0 0 {name=l60 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 -660 0 0 {name=l61 sig_type=std_logic lab=SELECT_N1}
C {lab_pin.sym} 820 -690 0 0 {name=l62 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 -660 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {as M2} 850 -620 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 -420 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -480 0 0 {name=l64 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 -440 0 0 {name=l65 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 -400 0 0 {name=l66 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 -360 0 0 {name=l67 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 -420 0 0 {name=l68 sig_type=std_logic lab=SELECT_N2}
T {as x10} 50 -380 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 -420 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -420 0 0 {name=l69 sig_type=std_logic lab=SELECT_N2}
C {lab_pin.sym} 240 -420 0 0 {name=l70 sig_type=std_logic lab=SELECT2}
T {as x11} 250 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -420 0 0 {name=M5 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -450 0 0 {name=l71 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 -420 0 0 {name=l72 sig_type=std_logic lab=SELECT2}
C {lab_pin.sym} 520 -390 0 0 {name=l73 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 -420 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {as M1} 550 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=M6 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -390 0 0 {name=l75 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 -420 0 0 {name=l76 sig_type=std_logic lab=SELECT_N2}
C {lab_pin.sym} 820 -450 0 0 {name=l77 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 -420 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {as M2} 850 -380 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 -180 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -240 0 0 {name=l79 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 -200 0 0 {name=l80 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 -160 0 0 {name=l81 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 -120 0 0 {name=l82 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 -180 0 0 {name=l83 sig_type=std_logic lab=SELECT_N3}
T {as x10} 50 -140 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 -180 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -180 0 0 {name=l84 sig_type=std_logic lab=SELECT_N3}
C {lab_pin.sym} 240 -180 0 0 {name=l85 sig_type=std_logic lab=SELECT3}
T {as x11} 250 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -180 0 0 {name=M7 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -210 0 0 {name=l86 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 -180 0 0 {name=l87 sig_type=std_logic lab=SELECT3}
C {lab_pin.sym} 520 -150 0 0 {name=l88 sig_type=std_logic lab=T3}
C {lab_pin.sym} 520 -180 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {as M1} 550 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -180 0 0 {name=M8 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -150 0 0 {name=l90 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 -180 0 0 {name=l91 sig_type=std_logic lab=SELECT_N3}
C {lab_pin.sym} 820 -210 0 0 {name=l92 sig_type=std_logic lab=T3}
C {lab_pin.sym} 820 -180 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {as M2} 850 -140 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 60 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 0 0 0 {name=l94 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 40 0 0 {name=l95 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 80 0 0 {name=l96 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 120 0 0 {name=l97 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 60 0 0 {name=l98 sig_type=std_logic lab=SELECT_N4}
T {as x10} 50 100 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 60 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 60 0 0 {name=l99 sig_type=std_logic lab=SELECT_N4}
C {lab_pin.sym} 240 60 0 0 {name=l100 sig_type=std_logic lab=SELECT4}
T {as x11} 250 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M9 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 0 {name=l101 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 60 0 0 {name=l102 sig_type=std_logic lab=SELECT4}
C {lab_pin.sym} 520 90 0 0 {name=l103 sig_type=std_logic lab=T4}
C {lab_pin.sym} 520 60 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {as M1} 550 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=M10 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 90 0 0 {name=l105 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 60 0 0 {name=l106 sig_type=std_logic lab=SELECT_N4}
C {lab_pin.sym} 820 30 0 0 {name=l107 sig_type=std_logic lab=T4}
C {lab_pin.sym} 820 60 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {as M2} 850 100 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 300 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 240 0 0 {name=l109 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 280 0 0 {name=l110 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 320 0 0 {name=l111 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 360 0 0 {name=l112 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 300 0 0 {name=l113 sig_type=std_logic lab=SELECT_N5}
T {as x10} 50 340 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 300 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 300 0 0 {name=l114 sig_type=std_logic lab=SELECT_N5}
C {lab_pin.sym} 240 300 0 0 {name=l115 sig_type=std_logic lab=SELECT5}
T {as x11} 250 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M11 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 0 {name=l116 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 300 0 0 {name=l117 sig_type=std_logic lab=SELECT5}
C {lab_pin.sym} 520 330 0 0 {name=l118 sig_type=std_logic lab=T5}
C {lab_pin.sym} 520 300 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {as M1} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M12 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 330 0 0 {name=l120 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 300 0 0 {name=l121 sig_type=std_logic lab=SELECT_N5}
C {lab_pin.sym} 820 270 0 0 {name=l122 sig_type=std_logic lab=T5}
C {lab_pin.sym} 820 300 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {as M2} 850 340 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 540 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 480 0 0 {name=l124 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 520 0 0 {name=l125 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 560 0 0 {name=l126 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 600 0 0 {name=l127 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 540 0 0 {name=l128 sig_type=std_logic lab=SELECT_N6}
T {as x10} 50 580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 540 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 540 0 0 {name=l129 sig_type=std_logic lab=SELECT_N6}
C {lab_pin.sym} 240 540 0 0 {name=l130 sig_type=std_logic lab=SELECT6}
T {as x11} 250 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 540 0 0 {name=M13 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 510 0 0 {name=l131 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 540 0 0 {name=l132 sig_type=std_logic lab=SELECT6}
C {lab_pin.sym} 520 570 0 0 {name=l133 sig_type=std_logic lab=T6}
C {lab_pin.sym} 520 540 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {as M1} 550 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 540 0 0 {name=M14 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l135 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 540 0 0 {name=l136 sig_type=std_logic lab=SELECT_N6}
C {lab_pin.sym} 820 510 0 0 {name=l137 sig_type=std_logic lab=T6}
C {lab_pin.sym} 820 540 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {as M2} 850 580 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 780 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 720 0 0 {name=l139 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 760 0 0 {name=l140 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 800 0 0 {name=l141 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 840 0 0 {name=l142 sig_type=std_logic lab=C3_N}
C {lab_pin.sym} 60 780 0 0 {name=l143 sig_type=std_logic lab=SELECT_N7}
T {as x10} 50 820 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 780 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 780 0 0 {name=l144 sig_type=std_logic lab=SELECT_N7}
C {lab_pin.sym} 240 780 0 0 {name=l145 sig_type=std_logic lab=SELECT7}
T {as x11} 250 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 780 0 0 {name=M15 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 750 0 0 {name=l146 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 780 0 0 {name=l147 sig_type=std_logic lab=SELECT7}
C {lab_pin.sym} 520 810 0 0 {name=l148 sig_type=std_logic lab=T7}
C {lab_pin.sym} 520 780 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {as M1} 550 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=M16 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 810 0 0 {name=l150 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 780 0 0 {name=l151 sig_type=std_logic lab=SELECT_N7}
C {lab_pin.sym} 820 750 0 0 {name=l152 sig_type=std_logic lab=T7}
C {lab_pin.sym} 820 780 0 0 {name=l153 sig_type=std_logic lab=VDD}
T {as M2} 850 820 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 1020 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 960 0 0 {name=l154 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 1000 0 0 {name=l155 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 1040 0 0 {name=l156 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 1080 0 0 {name=l157 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 1020 0 0 {name=l158 sig_type=std_logic lab=SELECT_N8}
T {as x10} 50 1060 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 1020 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1020 0 0 {name=l159 sig_type=std_logic lab=SELECT_N8}
C {lab_pin.sym} 240 1020 0 0 {name=l160 sig_type=std_logic lab=SELECT8}
T {as x11} 250 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1020 0 0 {name=M17 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 990 0 0 {name=l161 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1020 0 0 {name=l162 sig_type=std_logic lab=SELECT8}
C {lab_pin.sym} 520 1050 0 0 {name=l163 sig_type=std_logic lab=T8}
C {lab_pin.sym} 520 1020 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {as M1} 550 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1020 0 0 {name=M18 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1050 0 0 {name=l165 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1020 0 0 {name=l166 sig_type=std_logic lab=SELECT_N8}
C {lab_pin.sym} 820 990 0 0 {name=l167 sig_type=std_logic lab=T8}
C {lab_pin.sym} 820 1020 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {as M2} 850 1060 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 1260 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1200 0 0 {name=l169 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 1240 0 0 {name=l170 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 1280 0 0 {name=l171 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 1320 0 0 {name=l172 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 1260 0 0 {name=l173 sig_type=std_logic lab=SELECT_N9}
T {as x10} 50 1300 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 1260 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1260 0 0 {name=l174 sig_type=std_logic lab=SELECT_N9}
C {lab_pin.sym} 240 1260 0 0 {name=l175 sig_type=std_logic lab=SELECT9}
T {as x11} 250 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1260 0 0 {name=M19 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1230 0 0 {name=l176 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1260 0 0 {name=l177 sig_type=std_logic lab=SELECT9}
C {lab_pin.sym} 520 1290 0 0 {name=l178 sig_type=std_logic lab=T9}
C {lab_pin.sym} 520 1260 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {as M1} 550 1300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1260 0 0 {name=M20 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1290 0 0 {name=l180 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1260 0 0 {name=l181 sig_type=std_logic lab=SELECT_N9}
C {lab_pin.sym} 820 1230 0 0 {name=l182 sig_type=std_logic lab=T9}
C {lab_pin.sym} 820 1260 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {as M2} 850 1300 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 1500 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1440 0 0 {name=l184 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 1480 0 0 {name=l185 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 1520 0 0 {name=l186 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 1560 0 0 {name=l187 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 1500 0 0 {name=l188 sig_type=std_logic lab=SELECT_N10}
T {as x10} 50 1540 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 1500 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1500 0 0 {name=l189 sig_type=std_logic lab=SELECT_N10}
C {lab_pin.sym} 240 1500 0 0 {name=l190 sig_type=std_logic lab=SELECT10}
T {as x11} 250 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1500 0 0 {name=M21 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1470 0 0 {name=l191 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1500 0 0 {name=l192 sig_type=std_logic lab=SELECT10}
C {lab_pin.sym} 520 1530 0 0 {name=l193 sig_type=std_logic lab=T10}
C {lab_pin.sym} 520 1500 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {as M1} 550 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M22 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1530 0 0 {name=l195 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1500 0 0 {name=l196 sig_type=std_logic lab=SELECT_N10}
C {lab_pin.sym} 820 1470 0 0 {name=l197 sig_type=std_logic lab=T10}
C {lab_pin.sym} 820 1500 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {as M2} 850 1540 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 1740 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1680 0 0 {name=l199 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 1720 0 0 {name=l200 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 1760 0 0 {name=l201 sig_type=std_logic lab=C2_N}
C {lab_pin.sym} -60 1800 0 0 {name=l202 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 1740 0 0 {name=l203 sig_type=std_logic lab=SELECT_N11}
T {as x10} 50 1780 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 1740 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1740 0 0 {name=l204 sig_type=std_logic lab=SELECT_N11}
C {lab_pin.sym} 240 1740 0 0 {name=l205 sig_type=std_logic lab=SELECT11}
T {as x11} 250 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1740 0 0 {name=M23 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1710 0 0 {name=l206 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1740 0 0 {name=l207 sig_type=std_logic lab=SELECT11}
C {lab_pin.sym} 520 1770 0 0 {name=l208 sig_type=std_logic lab=T11}
C {lab_pin.sym} 520 1740 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {as M1} 550 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1740 0 0 {name=M24 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1770 0 0 {name=l210 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1740 0 0 {name=l211 sig_type=std_logic lab=SELECT_N11}
C {lab_pin.sym} 820 1710 0 0 {name=l212 sig_type=std_logic lab=T11}
C {lab_pin.sym} 820 1740 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {as M2} 850 1780 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 1980 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1920 0 0 {name=l214 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 1960 0 0 {name=l215 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 2000 0 0 {name=l216 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 2040 0 0 {name=l217 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 1980 0 0 {name=l218 sig_type=std_logic lab=SELECT_N12}
T {as x10} 50 2020 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 1980 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1980 0 0 {name=l219 sig_type=std_logic lab=SELECT_N12}
C {lab_pin.sym} 240 1980 0 0 {name=l220 sig_type=std_logic lab=SELECT12}
T {as x11} 250 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1980 0 0 {name=M25 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1950 0 0 {name=l221 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 1980 0 0 {name=l222 sig_type=std_logic lab=SELECT12}
C {lab_pin.sym} 520 2010 0 0 {name=l223 sig_type=std_logic lab=T12}
C {lab_pin.sym} 520 1980 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {as M1} 550 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1980 0 0 {name=M26 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2010 0 0 {name=l225 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 1980 0 0 {name=l226 sig_type=std_logic lab=SELECT_N12}
C {lab_pin.sym} 820 1950 0 0 {name=l227 sig_type=std_logic lab=T12}
C {lab_pin.sym} 820 1980 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {as M2} 850 2020 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 2220 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2160 0 0 {name=l229 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 2200 0 0 {name=l230 sig_type=std_logic lab=C1_N}
C {lab_pin.sym} -60 2240 0 0 {name=l231 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 2280 0 0 {name=l232 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 2220 0 0 {name=l233 sig_type=std_logic lab=SELECT_N13}
T {as x10} 50 2260 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 2220 0 0 {name=x37 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2220 0 0 {name=l234 sig_type=std_logic lab=SELECT_N13}
C {lab_pin.sym} 240 2220 0 0 {name=l235 sig_type=std_logic lab=SELECT13}
T {as x11} 250 2260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2220 0 0 {name=M27 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2190 0 0 {name=l236 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 2220 0 0 {name=l237 sig_type=std_logic lab=SELECT13}
C {lab_pin.sym} 520 2250 0 0 {name=l238 sig_type=std_logic lab=T13}
C {lab_pin.sym} 520 2220 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {as M1} 550 2260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2220 0 0 {name=M28 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2250 0 0 {name=l240 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 2220 0 0 {name=l241 sig_type=std_logic lab=SELECT_N13}
C {lab_pin.sym} 820 2190 0 0 {name=l242 sig_type=std_logic lab=T13}
C {lab_pin.sym} 820 2220 0 0 {name=l243 sig_type=std_logic lab=VDD}
T {as M2} 850 2260 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 2460 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2400 0 0 {name=l244 sig_type=std_logic lab=C0_N}
C {lab_pin.sym} -60 2440 0 0 {name=l245 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 2480 0 0 {name=l246 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 2520 0 0 {name=l247 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 2460 0 0 {name=l248 sig_type=std_logic lab=SELECT_N14}
T {as x10} 50 2500 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 2460 0 0 {name=x39 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2460 0 0 {name=l249 sig_type=std_logic lab=SELECT_N14}
C {lab_pin.sym} 240 2460 0 0 {name=l250 sig_type=std_logic lab=SELECT14}
T {as x11} 250 2500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2460 0 0 {name=M29 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2430 0 0 {name=l251 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 2460 0 0 {name=l252 sig_type=std_logic lab=SELECT14}
C {lab_pin.sym} 520 2490 0 0 {name=l253 sig_type=std_logic lab=T14}
C {lab_pin.sym} 520 2460 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {as M1} 550 2500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2460 0 0 {name=M30 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2490 0 0 {name=l255 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 2460 0 0 {name=l256 sig_type=std_logic lab=SELECT_N14}
C {lab_pin.sym} 820 2430 0 0 {name=l257 sig_type=std_logic lab=T14}
C {lab_pin.sym} 820 2460 0 0 {name=l258 sig_type=std_logic lab=VDD}
T {as M2} 850 2500 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 0 2700 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2640 0 0 {name=l259 sig_type=std_logic lab=C0}
C {lab_pin.sym} -60 2680 0 0 {name=l260 sig_type=std_logic lab=C1}
C {lab_pin.sym} -60 2720 0 0 {name=l261 sig_type=std_logic lab=C2}
C {lab_pin.sym} -60 2760 0 0 {name=l262 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 2700 0 0 {name=l263 sig_type=std_logic lab=SELECT_N15}
T {as x10} 50 2740 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 2700 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2700 0 0 {name=l264 sig_type=std_logic lab=SELECT_N15}
C {lab_pin.sym} 240 2700 0 0 {name=l265 sig_type=std_logic lab=SELECT15}
T {as x11} 250 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2700 0 0 {name=M31 W=1 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2670 0 0 {name=l266 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 480 2700 0 0 {name=l267 sig_type=std_logic lab=SELECT15}
C {lab_pin.sym} 520 2730 0 0 {name=l268 sig_type=std_logic lab=T15}
C {lab_pin.sym} 520 2700 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {as M1} 550 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2700 0 0 {name=M32 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2730 0 0 {name=l270 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 780 2700 0 0 {name=l271 sig_type=std_logic lab=SELECT_N15}
C {lab_pin.sym} 820 2670 0 0 {name=l272 sig_type=std_logic lab=T15}
C {lab_pin.sym} 820 2700 0 0 {name=l273 sig_type=std_logic lab=VDD}
T {as M2} 850 2740 0 0 0.15 0.15 {}
