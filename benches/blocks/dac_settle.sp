DAC unit settling with the reference through the package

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

* step unit 32 alone, then units 0 to 31 together, each line through its own kit buffer
vunit_source unit_ideal 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
vgroup_source group_ideal 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 450n 0 450.2n {vdd})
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
xunit_buffer unit_ideal 0 0 vdd vdd u32 sky130_fd_sc_hd__buf_1

* hold the rest of the P side at the sampling state, code 1111 on the ladder unit
xarray top u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
.include $ROOT/spice/dac_side.spice

.tran 0.1n 550n

.control
set num_threads=1
save v(top) v(vdd) v(u0) v(u32) v(vrefp) v(vrefn) v(xarray.xarray.xunit0.bottom) v(xarray.xarray.xunit32.bottom)
run

* preset every measure, so that a failed one is caught
set measures = ( supply unit_fall_edge unit_fall_early unit_fall_final unit_fall_top_early unit_fall_top_final unit_rise_edge unit_rise_early unit_rise_final unit_rise_top_early unit_rise_top_final group_rise_edge group_rise_early group_rise_final group_rise_top_early group_rise_top_final group_fall_edge group_fall_early group_fall_final group_fall_top_early group_fall_top_final )
foreach m $measures
  let $m = -1e30
end

* time the line edges at half the supply
meas tran supply find v(vdd) at=140n
let half = supply/2

* sample both plates 10 ns and 90 ns after each line edge
meas tran unit_fall_edge when v(u32)=$&half rise=1
let early = unit_fall_edge + 10n
let final = unit_fall_edge + 90n
meas tran unit_fall_early find v(xarray.xarray.xunit32.bottom) at=$&early
meas tran unit_fall_final find v(xarray.xarray.xunit32.bottom) at=$&final
meas tran unit_fall_top_early find v(top) at=$&early
meas tran unit_fall_top_final find v(top) at=$&final
meas tran unit_rise_edge when v(u32)=$&half fall=1
let early = unit_rise_edge + 10n
let final = unit_rise_edge + 90n
meas tran unit_rise_early find v(xarray.xarray.xunit32.bottom) at=$&early
meas tran unit_rise_final find v(xarray.xarray.xunit32.bottom) at=$&final
meas tran unit_rise_top_early find v(top) at=$&early
meas tran unit_rise_top_final find v(top) at=$&final
meas tran group_rise_edge when v(u0)=$&half fall=1
let early = group_rise_edge + 10n
let final = group_rise_edge + 90n
meas tran group_rise_early find v(xarray.xarray.xunit0.bottom) at=$&early
meas tran group_rise_final find v(xarray.xarray.xunit0.bottom) at=$&final
meas tran group_rise_top_early find v(top) at=$&early
meas tran group_rise_top_final find v(top) at=$&final
meas tran group_fall_edge when v(u0)=$&half rise=1
let early = group_fall_edge + 10n
let final = group_fall_edge + 90n
meas tran group_fall_early find v(xarray.xarray.xunit0.bottom) at=$&early
meas tran group_fall_final find v(xarray.xarray.xunit0.bottom) at=$&final
meas tran group_fall_top_early find v(top) at=$&early
meas tran group_fall_top_final find v(top) at=$&final

* check the measures
let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end

* print the figures
if missing = 0
  let unit_error_mv = 1e3*abs(unit_fall_early - unit_fall_final)
  let other = 1e3*abs(unit_rise_early - unit_rise_final)
  let unit_error_mv = (unit_error_mv + other + abs(unit_error_mv - other))/2
  let group_error_mv = 1e3*abs(group_rise_early - group_rise_final)
  let other = 1e3*abs(group_fall_early - group_fall_final)
  let group_error_mv = (group_error_mv + other + abs(group_error_mv - other))/2
  let group_top_error_lsb = abs(group_rise_top_early - group_rise_top_final)/1.171875m
  let other = abs(group_fall_top_early - group_fall_top_final)/1.171875m
  let group_top_error_lsb = (group_top_error_lsb + other + abs(group_top_error_lsb - other))/2
  print unit_error_mv
  print group_error_mv
  print group_top_error_lsb
end
.endc
.end
