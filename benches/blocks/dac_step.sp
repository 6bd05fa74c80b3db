DAC sides steps on the top plates, loaded by the comparator

* feed the supply and reference pins through the package
vdd_source vdd_ideal 0 {vdd}
rvdd vdd_ideal vdd_package 0.5
lvdd vdd_package vdd 1n
vrefp_source vrefp_ideal 0 {vref}
rrefp vrefp_ideal vrefp_package 10
lrefp vrefp_package vrefp 2n
vrefn_source vrefn_ideal 0 0
rrefn vrefn_ideal vrefn_package 10
lrefn vrefn_package vrefn 2n
xdecap vrefp vrefn 0 reference_decap

* sample both top plates at 0.6 V, opening the switches at 100 ns, clock wires as in the macro
vinp_source vinp_ideal 0 0.6
rinp vinp_ideal vinp 100
vinn_source vinn_ideal 0 0.6
rinn vinn_ideal vinn 100
vtrack_source track_ideal 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xtrackp_buffer track_ideal 0 0 vdd vdd trackp sky130_fd_sc_hd__buf_2
xtrackn_buffer track_ideal 0 0 vdd vdd trackn sky130_fd_sc_hd__buf_2
cwire_trackp trackp 0 15f
cwire_trackn trackn 0 15f
xswitch_p vinp topp trackp vdd 0 bootstrap_switch
xswitch_n vinn topn trackn vdd 0 bootstrap_switch

* step the P code from 15 to 8 at 150 ns and to 7 at 250 ns (L9 to L8), the N code
* its complement (L7 to L8), so that the taps sum to 1.2 V as in the macro
vcode0_source code0_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode1_source code1_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode2_source code2_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode3_source code3_ideal 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
xcode0_buffer code0_ideal 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1_buffer code1_ideal 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2_buffer code2_ideal 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3_buffer code3_ideal 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xncode0_inverter code0_ideal 0 0 vdd vdd ncode0 sky130_fd_sc_hd__inv_1
xncode1_inverter code1_ideal 0 0 vdd vdd ncode1 sky130_fd_sc_hd__inv_1
xncode2_inverter code2_ideal 0 0 vdd vdd ncode2 sky130_fd_sc_hd__inv_1
xncode3_inverter code3_ideal 0 0 vdd vdd ncode3 sky130_fd_sc_hd__inv_1

* at 350 ns move P units 0 to 31 from VREFN to VREFP and N units 0 to 31 the other
* way, each line through its own kit cell
vgroup_source group_ideal 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
xgroup_buffer0 group_ideal 0 0 vdd vdd u0 sky130_fd_sc_hd__buf_1
xgroup_buffer1 group_ideal 0 0 vdd vdd u1 sky130_fd_sc_hd__buf_1
xgroup_buffer2 group_ideal 0 0 vdd vdd u2 sky130_fd_sc_hd__buf_1
xgroup_buffer3 group_ideal 0 0 vdd vdd u3 sky130_fd_sc_hd__buf_1
xgroup_buffer4 group_ideal 0 0 vdd vdd u4 sky130_fd_sc_hd__buf_1
xgroup_buffer5 group_ideal 0 0 vdd vdd u5 sky130_fd_sc_hd__buf_1
xgroup_buffer6 group_ideal 0 0 vdd vdd u6 sky130_fd_sc_hd__buf_1
xgroup_buffer7 group_ideal 0 0 vdd vdd u7 sky130_fd_sc_hd__buf_1
xgroup_buffer8 group_ideal 0 0 vdd vdd u8 sky130_fd_sc_hd__buf_1
xgroup_buffer9 group_ideal 0 0 vdd vdd u9 sky130_fd_sc_hd__buf_1
xgroup_buffer10 group_ideal 0 0 vdd vdd u10 sky130_fd_sc_hd__buf_1
xgroup_buffer11 group_ideal 0 0 vdd vdd u11 sky130_fd_sc_hd__buf_1
xgroup_buffer12 group_ideal 0 0 vdd vdd u12 sky130_fd_sc_hd__buf_1
xgroup_buffer13 group_ideal 0 0 vdd vdd u13 sky130_fd_sc_hd__buf_1
xgroup_buffer14 group_ideal 0 0 vdd vdd u14 sky130_fd_sc_hd__buf_1
xgroup_buffer15 group_ideal 0 0 vdd vdd u15 sky130_fd_sc_hd__buf_1
xgroup_buffer16 group_ideal 0 0 vdd vdd u16 sky130_fd_sc_hd__buf_1
xgroup_buffer17 group_ideal 0 0 vdd vdd u17 sky130_fd_sc_hd__buf_1
xgroup_buffer18 group_ideal 0 0 vdd vdd u18 sky130_fd_sc_hd__buf_1
xgroup_buffer19 group_ideal 0 0 vdd vdd u19 sky130_fd_sc_hd__buf_1
xgroup_buffer20 group_ideal 0 0 vdd vdd u20 sky130_fd_sc_hd__buf_1
xgroup_buffer21 group_ideal 0 0 vdd vdd u21 sky130_fd_sc_hd__buf_1
xgroup_buffer22 group_ideal 0 0 vdd vdd u22 sky130_fd_sc_hd__buf_1
xgroup_buffer23 group_ideal 0 0 vdd vdd u23 sky130_fd_sc_hd__buf_1
xgroup_buffer24 group_ideal 0 0 vdd vdd u24 sky130_fd_sc_hd__buf_1
xgroup_buffer25 group_ideal 0 0 vdd vdd u25 sky130_fd_sc_hd__buf_1
xgroup_buffer26 group_ideal 0 0 vdd vdd u26 sky130_fd_sc_hd__buf_1
xgroup_buffer27 group_ideal 0 0 vdd vdd u27 sky130_fd_sc_hd__buf_1
xgroup_buffer28 group_ideal 0 0 vdd vdd u28 sky130_fd_sc_hd__buf_1
xgroup_buffer29 group_ideal 0 0 vdd vdd u29 sky130_fd_sc_hd__buf_1
xgroup_buffer30 group_ideal 0 0 vdd vdd u30 sky130_fd_sc_hd__buf_1
xgroup_buffer31 group_ideal 0 0 vdd vdd u31 sky130_fd_sc_hd__buf_1
xgroup_inverter0 group_ideal 0 0 vdd vdd w0 sky130_fd_sc_hd__inv_1
xgroup_inverter1 group_ideal 0 0 vdd vdd w1 sky130_fd_sc_hd__inv_1
xgroup_inverter2 group_ideal 0 0 vdd vdd w2 sky130_fd_sc_hd__inv_1
xgroup_inverter3 group_ideal 0 0 vdd vdd w3 sky130_fd_sc_hd__inv_1
xgroup_inverter4 group_ideal 0 0 vdd vdd w4 sky130_fd_sc_hd__inv_1
xgroup_inverter5 group_ideal 0 0 vdd vdd w5 sky130_fd_sc_hd__inv_1
xgroup_inverter6 group_ideal 0 0 vdd vdd w6 sky130_fd_sc_hd__inv_1
xgroup_inverter7 group_ideal 0 0 vdd vdd w7 sky130_fd_sc_hd__inv_1
xgroup_inverter8 group_ideal 0 0 vdd vdd w8 sky130_fd_sc_hd__inv_1
xgroup_inverter9 group_ideal 0 0 vdd vdd w9 sky130_fd_sc_hd__inv_1
xgroup_inverter10 group_ideal 0 0 vdd vdd w10 sky130_fd_sc_hd__inv_1
xgroup_inverter11 group_ideal 0 0 vdd vdd w11 sky130_fd_sc_hd__inv_1
xgroup_inverter12 group_ideal 0 0 vdd vdd w12 sky130_fd_sc_hd__inv_1
xgroup_inverter13 group_ideal 0 0 vdd vdd w13 sky130_fd_sc_hd__inv_1
xgroup_inverter14 group_ideal 0 0 vdd vdd w14 sky130_fd_sc_hd__inv_1
xgroup_inverter15 group_ideal 0 0 vdd vdd w15 sky130_fd_sc_hd__inv_1
xgroup_inverter16 group_ideal 0 0 vdd vdd w16 sky130_fd_sc_hd__inv_1
xgroup_inverter17 group_ideal 0 0 vdd vdd w17 sky130_fd_sc_hd__inv_1
xgroup_inverter18 group_ideal 0 0 vdd vdd w18 sky130_fd_sc_hd__inv_1
xgroup_inverter19 group_ideal 0 0 vdd vdd w19 sky130_fd_sc_hd__inv_1
xgroup_inverter20 group_ideal 0 0 vdd vdd w20 sky130_fd_sc_hd__inv_1
xgroup_inverter21 group_ideal 0 0 vdd vdd w21 sky130_fd_sc_hd__inv_1
xgroup_inverter22 group_ideal 0 0 vdd vdd w22 sky130_fd_sc_hd__inv_1
xgroup_inverter23 group_ideal 0 0 vdd vdd w23 sky130_fd_sc_hd__inv_1
xgroup_inverter24 group_ideal 0 0 vdd vdd w24 sky130_fd_sc_hd__inv_1
xgroup_inverter25 group_ideal 0 0 vdd vdd w25 sky130_fd_sc_hd__inv_1
xgroup_inverter26 group_ideal 0 0 vdd vdd w26 sky130_fd_sc_hd__inv_1
xgroup_inverter27 group_ideal 0 0 vdd vdd w27 sky130_fd_sc_hd__inv_1
xgroup_inverter28 group_ideal 0 0 vdd vdd w28 sky130_fd_sc_hd__inv_1
xgroup_inverter29 group_ideal 0 0 vdd vdd w29 sky130_fd_sc_hd__inv_1
xgroup_inverter30 group_ideal 0 0 vdd vdd w30 sky130_fd_sc_hd__inv_1
xgroup_inverter31 group_ideal 0 0 vdd vdd w31 sky130_fd_sc_hd__inv_1
xarray_p topp u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code0 code1 code2 code3 vrefp vrefn vdd 0 dac_side_p
xarray_n topn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ncode0 ncode1 ncode2 ncode3 vrefp vrefn vdd 0 dac_side_n
.include $ROOT/spice/dac_side.spice

* load the top plates with the comparator, latch in reset, preamp tail from the bias block
xbias vbp vbn vdd 0 bias
cwire_vbp vbp 0 15f
xckc_driver vdd 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_1
xcomparator topp topn ckc dec ready vbp vdd 0 comparator
.include $ROOT/spice/comparator.spice
xdec_load dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_1
xready_load ready 0 0 vdd vdd ready_l sky130_fd_sc_hd__buf_1
.nodeset v(dec)=0

.option reltol=1e-5
.tran 0.2n 450n

.control
set num_threads=1
save v(topp) v(topn)
run

* preset every measure, so that a failed one is caught
set measures = ( p_before_ladder p_after_ladder p_before_group p_after_group n_before_ladder n_after_ladder n_before_group n_after_group )
foreach m $measures
  let $m = -1e30
end

* sample both top plates before and after each step
meas tran p_before_ladder find v(topp) at=245n
meas tran p_after_ladder find v(topp) at=345n
meas tran p_before_group find v(topp) at=345n
meas tran p_after_group find v(topp) at=445n
meas tran n_before_ladder find v(topn) at=245n
meas tran n_after_ladder find v(topn) at=345n
meas tran n_before_group find v(topn) at=345n
meas tran n_after_group find v(topn) at=445n

* check the measures
let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end

* print the differential figures, against 32 of 64 units moved by 1.2 V on each side,
* and one ladder step of 75 mV on each side
if missing = 0
  let group_step_v = (p_after_group - n_after_group) - (p_before_group - n_before_group)
  let attenuation = group_step_v/1.2
  let attenuation_p = (p_after_group - p_before_group)/0.6
  let attenuation_n = (n_before_group - n_after_group)/0.6
  let ladder_step_mv = 1e3*((p_before_ladder - n_before_ladder) - (p_after_ladder - n_after_ladder))
  let ladder_step_lsb = ladder_step_mv/(1e3*group_step_v/512)
  print group_step_v
  print attenuation
  print attenuation_p
  print attenuation_n
  print ladder_step_mv
  print ladder_step_lsb
else
  quit 1
end

* report the simulator's own time
rusage all
.endc
.end
