DAC unit settling on both sides, reference through the package, comparator on the top plates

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

* step unit 32 alone, then units 0 to 31 together, P lines through kit buffers and N
* lines, which move the other way, through kit inverters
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
xunit_buffer unit_ideal 0 0 vdd vdd u32 sky130_fd_sc_hd__buf_1
xunit_inverter unit_ideal 0 0 vdd vdd w32 sky130_fd_sc_hd__inv_1

* hold the rest of both sides at the sampling state of code 512
xarray_p topp u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
xarray_n topn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vrefp vrefn vdd 0 dac_side_n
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

.tran 0.1n 550n

.control
set num_threads=1
save v(topp) v(topn) v(vdd) v(u0) v(u32) v(w0) v(w32) v(xarray_p.xarray.xunit0.bottom) v(xarray_p.xarray.xunit32.bottom)
+ v(xarray_n.xarray.xunit0.bottom) v(xarray_n.xarray.xunit32.bottom)
run

* preset every measure, so that a failed one is caught
set measures = ( supply p_unit_fall_edge p_unit_fall_early p_unit_fall_final p_unit_fall_top_early p_unit_fall_top_final p_unit_rise_edge p_unit_rise_early p_unit_rise_final p_unit_rise_top_early p_unit_rise_top_final p_group_rise_edge p_group_rise_early p_group_rise_final p_group_rise_top_early p_group_rise_top_final p_group_fall_edge p_group_fall_early p_group_fall_final p_group_fall_top_early p_group_fall_top_final n_unit_fall_edge n_unit_fall_early n_unit_fall_final n_unit_fall_top_early n_unit_fall_top_final n_unit_rise_edge n_unit_rise_early n_unit_rise_final n_unit_rise_top_early n_unit_rise_top_final n_group_rise_edge n_group_rise_early n_group_rise_final n_group_rise_top_early n_group_rise_top_final n_group_fall_edge n_group_fall_early n_group_fall_final n_group_fall_top_early n_group_fall_top_final )
foreach m $measures
  let $m = -1e30
end

* time the line edges at half the supply
meas tran supply find v(vdd) at=140n
let half = supply/2

* sample both plates 10 ns and 90 ns after each line edge
meas tran p_unit_fall_edge when v(u32)=$&half rise=1
let early = p_unit_fall_edge + 10n
let final = p_unit_fall_edge + 90n
meas tran p_unit_fall_early find v(xarray_p.xarray.xunit32.bottom) at=$&early
meas tran p_unit_fall_final find v(xarray_p.xarray.xunit32.bottom) at=$&final
meas tran p_unit_fall_top_early find v(topp) at=$&early
meas tran p_unit_fall_top_final find v(topp) at=$&final
meas tran p_unit_rise_edge when v(u32)=$&half fall=1
let early = p_unit_rise_edge + 10n
let final = p_unit_rise_edge + 90n
meas tran p_unit_rise_early find v(xarray_p.xarray.xunit32.bottom) at=$&early
meas tran p_unit_rise_final find v(xarray_p.xarray.xunit32.bottom) at=$&final
meas tran p_unit_rise_top_early find v(topp) at=$&early
meas tran p_unit_rise_top_final find v(topp) at=$&final
meas tran p_group_rise_edge when v(u0)=$&half fall=1
let early = p_group_rise_edge + 10n
let final = p_group_rise_edge + 90n
meas tran p_group_rise_early find v(xarray_p.xarray.xunit0.bottom) at=$&early
meas tran p_group_rise_final find v(xarray_p.xarray.xunit0.bottom) at=$&final
meas tran p_group_rise_top_early find v(topp) at=$&early
meas tran p_group_rise_top_final find v(topp) at=$&final
meas tran p_group_fall_edge when v(u0)=$&half rise=1
let early = p_group_fall_edge + 10n
let final = p_group_fall_edge + 90n
meas tran p_group_fall_early find v(xarray_p.xarray.xunit0.bottom) at=$&early
meas tran p_group_fall_final find v(xarray_p.xarray.xunit0.bottom) at=$&final
meas tran p_group_fall_top_early find v(topp) at=$&early
meas tran p_group_fall_top_final find v(topp) at=$&final
meas tran n_unit_fall_edge when v(w32)=$&half fall=1
let early = n_unit_fall_edge + 10n
let final = n_unit_fall_edge + 90n
meas tran n_unit_fall_early find v(xarray_n.xarray.xunit32.bottom) at=$&early
meas tran n_unit_fall_final find v(xarray_n.xarray.xunit32.bottom) at=$&final
meas tran n_unit_fall_top_early find v(topn) at=$&early
meas tran n_unit_fall_top_final find v(topn) at=$&final
meas tran n_unit_rise_edge when v(w32)=$&half rise=1
let early = n_unit_rise_edge + 10n
let final = n_unit_rise_edge + 90n
meas tran n_unit_rise_early find v(xarray_n.xarray.xunit32.bottom) at=$&early
meas tran n_unit_rise_final find v(xarray_n.xarray.xunit32.bottom) at=$&final
meas tran n_unit_rise_top_early find v(topn) at=$&early
meas tran n_unit_rise_top_final find v(topn) at=$&final
meas tran n_group_rise_edge when v(w0)=$&half rise=1
let early = n_group_rise_edge + 10n
let final = n_group_rise_edge + 90n
meas tran n_group_rise_early find v(xarray_n.xarray.xunit0.bottom) at=$&early
meas tran n_group_rise_final find v(xarray_n.xarray.xunit0.bottom) at=$&final
meas tran n_group_rise_top_early find v(topn) at=$&early
meas tran n_group_rise_top_final find v(topn) at=$&final
meas tran n_group_fall_edge when v(w0)=$&half fall=1
let early = n_group_fall_edge + 10n
let final = n_group_fall_edge + 90n
meas tran n_group_fall_early find v(xarray_n.xarray.xunit0.bottom) at=$&early
meas tran n_group_fall_final find v(xarray_n.xarray.xunit0.bottom) at=$&final
meas tran n_group_fall_top_early find v(topn) at=$&early
meas tran n_group_fall_top_final find v(topn) at=$&final

* check the measures
let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end

* print the figures, the worse side of each
if missing = 0
  let unit_error_mv = 0
  let group_error_mv = 0
  let group_top_error_lsb = 0
  let other = 1e3*abs(p_unit_fall_early - p_unit_fall_final)
  let unit_error_mv = (unit_error_mv + other + abs(unit_error_mv - other))/2
  let other = 1e3*abs(p_unit_rise_early - p_unit_rise_final)
  let unit_error_mv = (unit_error_mv + other + abs(unit_error_mv - other))/2
  let other = 1e3*abs(p_group_rise_early - p_group_rise_final)
  let group_error_mv = (group_error_mv + other + abs(group_error_mv - other))/2
  let other = abs(p_group_rise_top_early - p_group_rise_top_final)/1.171875m
  let group_top_error_lsb = (group_top_error_lsb + other + abs(group_top_error_lsb - other))/2
  let other = 1e3*abs(p_group_fall_early - p_group_fall_final)
  let group_error_mv = (group_error_mv + other + abs(group_error_mv - other))/2
  let other = abs(p_group_fall_top_early - p_group_fall_top_final)/1.171875m
  let group_top_error_lsb = (group_top_error_lsb + other + abs(group_top_error_lsb - other))/2
  let other = 1e3*abs(n_unit_fall_early - n_unit_fall_final)
  let unit_error_mv = (unit_error_mv + other + abs(unit_error_mv - other))/2
  let other = 1e3*abs(n_unit_rise_early - n_unit_rise_final)
  let unit_error_mv = (unit_error_mv + other + abs(unit_error_mv - other))/2
  let other = 1e3*abs(n_group_rise_early - n_group_rise_final)
  let group_error_mv = (group_error_mv + other + abs(group_error_mv - other))/2
  let other = abs(n_group_rise_top_early - n_group_rise_top_final)/1.171875m
  let group_top_error_lsb = (group_top_error_lsb + other + abs(group_top_error_lsb - other))/2
  let other = 1e3*abs(n_group_fall_early - n_group_fall_final)
  let group_error_mv = (group_error_mv + other + abs(group_error_mv - other))/2
  let other = abs(n_group_fall_top_early - n_group_fall_top_final)/1.171875m
  let group_top_error_lsb = (group_top_error_lsb + other + abs(group_top_error_lsb - other))/2
  print unit_error_mv
  print group_error_mv
  print group_top_error_lsb
else
  quit 1
end

* report the simulator's own time
rusage all
.endc
.end
