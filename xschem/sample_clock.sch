v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=RST_N}
C {opin.sym} -600 -220 0 0 {name=p3 lab=TRACK_P}
C {opin.sym} -600 -180 0 0 {name=p4 lab=TRACK_N}
C {opin.sym} -600 -140 0 0 {name=p5 lab=TRACK_T}
C {opin.sym} -600 -100 0 0 {name=p6 lab=TRACK_L}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=VSS}
C {sky130_stdcells/nand2_2.sym} -300 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -360 -20 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -360 20 0 0 {name=l10 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} -240 0 0 0 {name=l11 sig_type=std_logic lab=HOLD}
T {CLK gated by reset} -250 40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} -100 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 0 0 0 {name=l12 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -60 0 0 0 {name=l13 sig_type=std_logic lab=TRACK}
T {one node feeds every branch} -50 40 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 200 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -200 0 0 {name=l14 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 240 -200 0 0 {name=l15 sig_type=std_logic lab=TRACK_P}
T {same cell on each branch, so the P and N edges match} 250 -160 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 200 -50 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -50 0 0 {name=l16 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 240 -50 0 0 {name=l17 sig_type=std_logic lab=TRACK_N}
T {as x3} 250 -10 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 200 100 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 100 0 0 {name=l18 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=TRACK_T}
T {as x3} 250 140 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 200 250 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 250 0 0 {name=l20 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 240 250 0 0 {name=l21 sig_type=std_logic lab=TRACK_L}
T {as x3} 250 290 0 0 0.15 0.15 {}
