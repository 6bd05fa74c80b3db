DAC side steps on the top plate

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

* sample the top plate at 0.6 V, opening the switch at 100 ns
vin_source vin_ideal 0 0.6
rin vin_ideal vin 100
vtrack_source track_ideal 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xtrack_buffer track_ideal 0 0 vdd vdd track sky130_fd_sc_hd__buf_1
xswitch vin top track vdd 0 bootstrap_switch

* step the code from 15 to 8 at 150 ns and to 7 at 250 ns (L9 to L8 on the P side)
vcode0_source code0_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode1_source code1_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode2_source code2_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd})
vcode3_source code3_ideal 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
xcode0_buffer code0_ideal 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1_buffer code1_ideal 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2_buffer code2_ideal 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3_buffer code3_ideal 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1

* move units 0 to 31 from VREFN to VREFP at 350 ns, each line through its own kit buffer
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
xarray top u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code0 code1 code2 code3 vrefp vrefn vdd 0 dac_side_p
.include $ROOT/spice/dac_side.spice

.option reltol=1e-5
.tran 0.2n 450n

.control
set num_threads=1
save v(top)
run

* preset every measure, so that a failed one is caught
set measures = ( before_ladder after_ladder before_group after_group )
foreach m $measures
  let $m = -1e30
end

* sample the top plate before and after each step
meas tran before_ladder find v(top) at=245n
meas tran after_ladder find v(top) at=345n
meas tran before_group find v(top) at=345n
meas tran after_group find v(top) at=445n

* check the measures
let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end

* print the figures, against 32 of 64 units moved by 1.2 V and one unit moved by 75 mV
if missing = 0
  let group_step_v = after_group - before_group
  let attenuation = group_step_v/0.6
  let ladder_step_mv = 1e3*(before_ladder - after_ladder)
  let ladder_step_lsb = ladder_step_mv/(1e3*group_step_v/512)
  print group_step_v
  print attenuation
  print ladder_step_mv
  print ladder_step_lsb
end
.endc
.end
