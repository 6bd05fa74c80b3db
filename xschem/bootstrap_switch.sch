v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 620 30 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {Ron of 74 to 210 ohm over the five corners, under 300 ohm; the shared drain faces the top plate} 650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=BOOST_BOTTOM}
C {lab_pin.sym} 320 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {weak, so the boost ramps over a few ns and the top plate keeps the gate-drain voltage under VDD} 350 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 0 {name=l14 sig_type=std_logic lab=BOOST_BOTTOM}
C {lab_pin.sym} 280 300 0 0 {name=l15 sig_type=std_logic lab=HOLD_LATE}
C {lab_pin.sym} 320 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {grounds the capacitor bottom as fast as M9 and M10 discharge the gate} 350 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l18 sig_type=std_logic lab=BOOST_TOP}
C {lab_pin.sym} 0 180 0 0 {name=l19 sig_type=std_logic lab=BOOST_BOTTOM}
T {about 800 fF, some 30 times the gate load, so the gate reaches VIN + 0.95 VDD and the top dips at most 0.32 V under VDD at turn-off} 50 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -270 0 0 {name=l20 sig_type=std_logic lab=BOOST_TOP}
C {lab_pin.sym} -20 -300 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -330 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l23 sig_type=std_logic lab=BOOST_TOP}
T {recharges the capacitor over the off phase; weak so that little boost charge leaks back at turn-on} 50 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M5 W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -270 0 0 {name=l24 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 280 -300 0 0 {name=l25 sig_type=std_logic lab=PASS_GATE}
C {lab_pin.sym} 320 -330 0 0 {name=l26 sig_type=std_logic lab=BOOST_TOP}
C {lab_pin.sym} 320 -300 0 0 {name=l27 sig_type=std_logic lab=BOOST_TOP}
T {charges the gate in about 2 ns; weak so that it drags little charge from the capacitor at turn-off} 350 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -270 0 0 {name=l28 sig_type=std_logic lab=PASS_GATE}
C {lab_pin.sym} -320 -300 0 0 {name=l29 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -280 -330 0 0 {name=l30 sig_type=std_logic lab=BOOST_TOP}
C {lab_pin.sym} -280 -300 0 0 {name=l31 sig_type=std_logic lab=BOOST_TOP}
T {least size, loses against M8 at turn-on} -250 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -30 0 0 {name=l32 sig_type=std_logic lab=PASS_GATE}
C {lab_pin.sym} -320 0 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -280 30 0 0 {name=l34 sig_type=std_logic lab=BOOST_BOTTOM}
C {lab_pin.sym} -280 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {least size, holds the M5 gate at VIN while on} -250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 270 0 0 {name=l36 sig_type=std_logic lab=PASS_GATE}
C {lab_pin.sym} -320 300 0 0 {name=l37 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} -280 330 0 0 {name=l38 sig_type=std_logic lab=BOOST_BOTTOM}
C {lab_pin.sym} -280 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {starts the turn-on by pulling the M5 gate low} -250 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l40 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 580 300 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l42 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 620 300 0 0 {name=l43 sig_type=std_logic lab=CASCODE}
T {lvt cascode, so M10 never sees the boosted gate. Own p-well in deep n-well, tied to its source: the drain junction sees the drain-source voltage, not the boosted gate. W 6 discharges the gate before the boost capacitor droops.} 650 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 0 {name=l44 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {gate pull-down, sets the sample edge} 650 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 330 0 0 {name=l48 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 880 300 0 0 {name=l49 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 920 270 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {holds the cascode node at VDD while on, against the kick of the HOLD edge; least width, so the gate follows the cascode node up at turn-on and M9's drain junction stays reverse biased} 950 340 0 0 0.15 0.15 {}
C {capa.sym} 1200 300 0 0 {name=Cwell m=1 value=18f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 1 {name=l79 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 1200 330 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {estimated junction of M9's deep n-well, about 56 um2, to the substrate; the well and the deep n-well are both tied to CASCODE, so VDD couples nothing in during the supply ramp. The kit diode ps2dn stalls the transient, so a capacitor stands in.} 1250 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l52 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 600 0 0 {name=l53 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 570 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {drives M10 with a fast edge} 50 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 0 {name=l56 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 930 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {half the pfet width} 50 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 630 0 0 {name=l60 sig_type=std_logic lab=HOLD_LATE}
C {lab_pin.sym} 280 600 0 0 {name=l61 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 320 570 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {grounds the capacitor bottom at once when the switch opens} 350 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 870 0 0 {name=l64 sig_type=std_logic lab=HOLD_LATE}
C {lab_pin.sym} 280 900 0 0 {name=l65 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 320 930 0 0 {name=l66 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 320 900 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {least size, discharges HOLD_LATE through R1} 350 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 900 0 0 {name=R1 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l68 sig_type=std_logic lab=DELAY}
C {lab_pin.sym} 600 930 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {about 30 kohm with M16, delays the release of the capacitor bottom by 1 to 2 ns, until M2 conducts} 650 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M16 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l72 sig_type=std_logic lab=HOLD_LATE}
C {lab_pin.sym} 920 930 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {about 30 fF of gate, the C of that delay} 950 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M17 W=1.1 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l76 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 920 630 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {about 10 fF, absorbs the kick of the HOLD edge so that the cascode node stays within the rails} 950 640 0 0 0.15 0.15 {}
