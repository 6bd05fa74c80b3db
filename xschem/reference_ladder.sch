v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=L1}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=L2}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=L3}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=L4}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=L5}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=L6}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=L7}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=L8}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=L9}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=L10}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=L11}
C {iopin.sym} -400 -280 0 0 {name=p14 lab=L12}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=L13}
C {iopin.sym} -400 -200 0 0 {name=p16 lab=L14}
C {iopin.sym} -400 -160 0 0 {name=p17 lab=L15}
C {iopin.sym} -400 -120 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -800 0 0 {name=R1 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 0 {name=l19 sig_type=std_logic lab=L1}
C {lab_pin.sym} 0 -770 0 0 {name=l20 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} -20 -800 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {3 kohm a segment, 48 kohm in all, 25 uA at 1.2 V} 50 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -700 0 0 {name=R2 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 0 {name=l22 sig_type=std_logic lab=L2}
C {lab_pin.sym} 0 -670 0 0 {name=l23 sig_type=std_logic lab=L1}
C {lab_pin.sym} -20 -700 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as R1} 50 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -600 0 0 {name=R3 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l25 sig_type=std_logic lab=L3}
C {lab_pin.sym} 0 -570 0 0 {name=l26 sig_type=std_logic lab=L2}
C {lab_pin.sym} -20 -600 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {as R1} 50 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -500 0 0 {name=R4 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l28 sig_type=std_logic lab=L4}
C {lab_pin.sym} 0 -470 0 0 {name=l29 sig_type=std_logic lab=L3}
C {lab_pin.sym} -20 -500 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {as R1} 50 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -400 0 0 {name=R5 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l31 sig_type=std_logic lab=L5}
C {lab_pin.sym} 0 -370 0 0 {name=l32 sig_type=std_logic lab=L4}
C {lab_pin.sym} -20 -400 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {as R1} 50 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R6 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l34 sig_type=std_logic lab=L6}
C {lab_pin.sym} 0 -270 0 0 {name=l35 sig_type=std_logic lab=L5}
C {lab_pin.sym} -20 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as R1} 50 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=R7 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l37 sig_type=std_logic lab=L7}
C {lab_pin.sym} 0 -170 0 0 {name=l38 sig_type=std_logic lab=L6}
C {lab_pin.sym} -20 -200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {as R1} 50 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=R8 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l40 sig_type=std_logic lab=L8}
C {lab_pin.sym} 0 -70 0 0 {name=l41 sig_type=std_logic lab=L7}
C {lab_pin.sym} -20 -100 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {as R1} 50 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R9 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l43 sig_type=std_logic lab=L9}
C {lab_pin.sym} 0 30 0 0 {name=l44 sig_type=std_logic lab=L8}
C {lab_pin.sym} -20 0 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {as R1} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=R10 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l46 sig_type=std_logic lab=L10}
C {lab_pin.sym} 0 130 0 0 {name=l47 sig_type=std_logic lab=L9}
C {lab_pin.sym} -20 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as R1} 50 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=R11 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l49 sig_type=std_logic lab=L11}
C {lab_pin.sym} 0 230 0 0 {name=l50 sig_type=std_logic lab=L10}
C {lab_pin.sym} -20 200 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {as R1} 50 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=R12 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l52 sig_type=std_logic lab=L12}
C {lab_pin.sym} 0 330 0 0 {name=l53 sig_type=std_logic lab=L11}
C {lab_pin.sym} -20 300 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {as R1} 50 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=R13 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l55 sig_type=std_logic lab=L13}
C {lab_pin.sym} 0 430 0 0 {name=l56 sig_type=std_logic lab=L12}
C {lab_pin.sym} -20 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {as R1} 50 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=R14 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l58 sig_type=std_logic lab=L14}
C {lab_pin.sym} 0 530 0 0 {name=l59 sig_type=std_logic lab=L13}
C {lab_pin.sym} -20 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as R1} 50 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=R15 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l61 sig_type=std_logic lab=L15}
C {lab_pin.sym} 0 630 0 0 {name=l62 sig_type=std_logic lab=L14}
C {lab_pin.sym} -20 600 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {as R1} 50 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=R16 L=11.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l64 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 730 0 0 {name=l65 sig_type=std_logic lab=L15}
C {lab_pin.sym} -20 700 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {as R1} 50 740 0 0 0.15 0.15 {}
