Settling of the drawn DAC array on the top plate, group step and largest ladder step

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

* taps of the P side: T[k] is L[k+1], T15 is VREFP
xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 0 reference_ladder

* sample the top plate at 0.6 V, opening the switch at 100 ns
vin_source vin_ideal 0 0.6
rin vin_ideal vin 100
vtrack_source track_ideal 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xtrack_buffer track_ideal 0 0 vdd vdd track sky130_fd_sc_hd__buf_1
xswitch vin top track vdd 0 bootstrap_switch

* the comparator's input on the top plate, its latch held in reset
vcm cm 0 0.6
xbias vbp vbn vdd 0 bias
xclock vdd 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_1
xcomparator top cm ckc dec ready vbp vdd 0 comparator
xdec_load dec 0 0 vdd vdd dec_buffer sky130_fd_sc_hd__buf_1
xready_load ready 0 0 vdd vdd ready_buffer sky130_fd_sc_hd__buf_1

* every line from a kit inverter: units 0 to 31 step to VREFP at 150 ns and back at 250 ns,
* 32 to 47 stay on VREFP and 48 to 62 on VREFN
vgroup_source group_ideal 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
xline0 group_ideal 0 0 vdd vdd u0 sky130_fd_sc_hd__inv_1
xline1 group_ideal 0 0 vdd vdd u1 sky130_fd_sc_hd__inv_1
xline2 group_ideal 0 0 vdd vdd u2 sky130_fd_sc_hd__inv_1
xline3 group_ideal 0 0 vdd vdd u3 sky130_fd_sc_hd__inv_1
xline4 group_ideal 0 0 vdd vdd u4 sky130_fd_sc_hd__inv_1
xline5 group_ideal 0 0 vdd vdd u5 sky130_fd_sc_hd__inv_1
xline6 group_ideal 0 0 vdd vdd u6 sky130_fd_sc_hd__inv_1
xline7 group_ideal 0 0 vdd vdd u7 sky130_fd_sc_hd__inv_1
xline8 group_ideal 0 0 vdd vdd u8 sky130_fd_sc_hd__inv_1
xline9 group_ideal 0 0 vdd vdd u9 sky130_fd_sc_hd__inv_1
xline10 group_ideal 0 0 vdd vdd u10 sky130_fd_sc_hd__inv_1
xline11 group_ideal 0 0 vdd vdd u11 sky130_fd_sc_hd__inv_1
xline12 group_ideal 0 0 vdd vdd u12 sky130_fd_sc_hd__inv_1
xline13 group_ideal 0 0 vdd vdd u13 sky130_fd_sc_hd__inv_1
xline14 group_ideal 0 0 vdd vdd u14 sky130_fd_sc_hd__inv_1
xline15 group_ideal 0 0 vdd vdd u15 sky130_fd_sc_hd__inv_1
xline16 group_ideal 0 0 vdd vdd u16 sky130_fd_sc_hd__inv_1
xline17 group_ideal 0 0 vdd vdd u17 sky130_fd_sc_hd__inv_1
xline18 group_ideal 0 0 vdd vdd u18 sky130_fd_sc_hd__inv_1
xline19 group_ideal 0 0 vdd vdd u19 sky130_fd_sc_hd__inv_1
xline20 group_ideal 0 0 vdd vdd u20 sky130_fd_sc_hd__inv_1
xline21 group_ideal 0 0 vdd vdd u21 sky130_fd_sc_hd__inv_1
xline22 group_ideal 0 0 vdd vdd u22 sky130_fd_sc_hd__inv_1
xline23 group_ideal 0 0 vdd vdd u23 sky130_fd_sc_hd__inv_1
xline24 group_ideal 0 0 vdd vdd u24 sky130_fd_sc_hd__inv_1
xline25 group_ideal 0 0 vdd vdd u25 sky130_fd_sc_hd__inv_1
xline26 group_ideal 0 0 vdd vdd u26 sky130_fd_sc_hd__inv_1
xline27 group_ideal 0 0 vdd vdd u27 sky130_fd_sc_hd__inv_1
xline28 group_ideal 0 0 vdd vdd u28 sky130_fd_sc_hd__inv_1
xline29 group_ideal 0 0 vdd vdd u29 sky130_fd_sc_hd__inv_1
xline30 group_ideal 0 0 vdd vdd u30 sky130_fd_sc_hd__inv_1
xline31 group_ideal 0 0 vdd vdd u31 sky130_fd_sc_hd__inv_1
xline32 vdd 0 0 vdd vdd u32 sky130_fd_sc_hd__inv_1
xline33 vdd 0 0 vdd vdd u33 sky130_fd_sc_hd__inv_1
xline34 vdd 0 0 vdd vdd u34 sky130_fd_sc_hd__inv_1
xline35 vdd 0 0 vdd vdd u35 sky130_fd_sc_hd__inv_1
xline36 vdd 0 0 vdd vdd u36 sky130_fd_sc_hd__inv_1
xline37 vdd 0 0 vdd vdd u37 sky130_fd_sc_hd__inv_1
xline38 vdd 0 0 vdd vdd u38 sky130_fd_sc_hd__inv_1
xline39 vdd 0 0 vdd vdd u39 sky130_fd_sc_hd__inv_1
xline40 vdd 0 0 vdd vdd u40 sky130_fd_sc_hd__inv_1
xline41 vdd 0 0 vdd vdd u41 sky130_fd_sc_hd__inv_1
xline42 vdd 0 0 vdd vdd u42 sky130_fd_sc_hd__inv_1
xline43 vdd 0 0 vdd vdd u43 sky130_fd_sc_hd__inv_1
xline44 vdd 0 0 vdd vdd u44 sky130_fd_sc_hd__inv_1
xline45 vdd 0 0 vdd vdd u45 sky130_fd_sc_hd__inv_1
xline46 vdd 0 0 vdd vdd u46 sky130_fd_sc_hd__inv_1
xline47 vdd 0 0 vdd vdd u47 sky130_fd_sc_hd__inv_1
xline48 0 0 0 vdd vdd u48 sky130_fd_sc_hd__inv_1
xline49 0 0 0 vdd vdd u49 sky130_fd_sc_hd__inv_1
xline50 0 0 0 vdd vdd u50 sky130_fd_sc_hd__inv_1
xline51 0 0 0 vdd vdd u51 sky130_fd_sc_hd__inv_1
xline52 0 0 0 vdd vdd u52 sky130_fd_sc_hd__inv_1
xline53 0 0 0 vdd vdd u53 sky130_fd_sc_hd__inv_1
xline54 0 0 0 vdd vdd u54 sky130_fd_sc_hd__inv_1
xline55 0 0 0 vdd vdd u55 sky130_fd_sc_hd__inv_1
xline56 0 0 0 vdd vdd u56 sky130_fd_sc_hd__inv_1
xline57 0 0 0 vdd vdd u57 sky130_fd_sc_hd__inv_1
xline58 0 0 0 vdd vdd u58 sky130_fd_sc_hd__inv_1
xline59 0 0 0 vdd vdd u59 sky130_fd_sc_hd__inv_1
xline60 0 0 0 vdd vdd u60 sky130_fd_sc_hd__inv_1
xline61 0 0 0 vdd vdd u61 sky130_fd_sc_hd__inv_1
xline62 0 0 0 vdd vdd u62 sky130_fd_sc_hd__inv_1

* ladder code from 0 (T0) to 15 (T15) at 350 ns and back at 450 ns, each bit from a kit inverter
vcode_source code_ideal 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 450n 0 450.2n {vdd})
xcode0 code_ideal 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xcode1 code_ideal 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xcode2 code_ideal 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
xcode3 code_ideal 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1

xarray top u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vrefp vrefp vrefn vdd 0 dac_array

.include $ROOT/build/xschem/reference_decap.spice
.include $ROOT/build/xschem/reference_ladder.spice
.include $ROOT/build/xschem/bootstrap_switch.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/preamp.spice
.include $ROOT/build/xschem/double_tail_latch.spice
.include $ROOT/spice/comparator.spice

.tran 0.1n 550n

.control
set num_threads=1
save v(top) v(vdd) v(u0) v(c0)
run

* preset every measure, so that a failed one is caught
set measures = ( supply group_rise_edge group_rise_early group_rise_final group_fall_edge group_fall_early group_fall_final ladder_rise_edge ladder_rise_early ladder_rise_final ladder_fall_edge ladder_fall_early ladder_fall_final )
foreach m $measures
  let $m = -1e30
end

* time the line and code edges at half the supply
meas tran supply find v(vdd) at=140n
let half = supply/2

* sample the top plate 10 ns and 90 ns after each edge
meas tran group_rise_edge when v(u0)=$&half fall=1
let early = group_rise_edge + 10n
let final = group_rise_edge + 90n
meas tran group_rise_early find v(top) at=$&early
meas tran group_rise_final find v(top) at=$&final
meas tran group_fall_edge when v(u0)=$&half rise=1
let early = group_fall_edge + 10n
let final = group_fall_edge + 90n
meas tran group_fall_early find v(top) at=$&early
meas tran group_fall_final find v(top) at=$&final
meas tran ladder_rise_edge when v(c0)=$&half rise=1
let early = ladder_rise_edge + 10n
let final = ladder_rise_edge + 90n
meas tran ladder_rise_early find v(top) at=$&early
meas tran ladder_rise_final find v(top) at=$&final
meas tran ladder_fall_edge when v(c0)=$&half fall=1
let early = ladder_fall_edge + 10n
let final = ladder_fall_edge + 90n
meas tran ladder_fall_early find v(top) at=$&early
meas tran ladder_fall_final find v(top) at=$&final

* check the measures
let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end

* print the figures, in LSB of 1.171875 mV on the top plate
if missing = 0
  let group_error_lsb = abs(group_rise_early - group_rise_final)/1.171875m
  let other = abs(group_fall_early - group_fall_final)/1.171875m
  let group_error_lsb = (group_error_lsb + other + abs(group_error_lsb - other))/2
  let ladder_error_lsb = abs(ladder_rise_early - ladder_rise_final)/1.171875m
  let other = abs(ladder_fall_early - ladder_fall_final)/1.171875m
  let ladder_error_lsb = (ladder_error_lsb + other + abs(ladder_error_lsb - other))/2
  let settle_error_lsb = (group_error_lsb + ladder_error_lsb + abs(group_error_lsb - ladder_error_lsb))/2
  let group_step_v = group_rise_final - group_fall_final
  let ladder_step_mv = 1e3*(ladder_rise_final - ladder_fall_final)
  print group_error_lsb
  print ladder_error_lsb
  print settle_error_lsb
  print group_step_v
  print ladder_step_mv
else
  echo "error: $&missing measures failed, no figures"
end

* report the simulator's own time
rusage all
.endc
.end
