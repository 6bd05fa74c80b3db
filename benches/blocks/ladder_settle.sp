Ladder unit settling at each tap step, both sides, comparator on the top plates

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

* step the code every 100 ns (P side tap L(C+1)), each bit through a kit buffer, and
* its complement on the N side (tap L(15-C)) through a kit inverter
vcode0_source code0_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n {vdd} 250n {vdd} 250.2n {vdd} 350n {vdd} 350.2n 0 450n 0 450.2n 0 550n 0 550.2n {vdd} 650n {vdd} 650.2n 0 750n 0 750.2n 0 850n 0 850.2n {vdd} 950n {vdd} 950.2n {vdd})
xcode0_buffer code0_ideal 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xncode0_inverter code0_ideal 0 0 vdd vdd ncode0 sky130_fd_sc_hd__inv_1
vcode1_source code1_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n {vdd} 250n {vdd} 250.2n {vdd} 350n {vdd} 350.2n {vdd} 450n {vdd} 450.2n 0 550n 0 550.2n {vdd} 650n {vdd} 650.2n {vdd} 750n {vdd} 750.2n 0 850n 0 850.2n 0 950n 0 950.2n 0)
xcode1_buffer code1_ideal 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xncode1_inverter code1_ideal 0 0 vdd vdd ncode1 sky130_fd_sc_hd__inv_1
vcode2_source code2_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n {vdd} 250n {vdd} 250.2n 0 350n 0 350.2n 0 450n 0 450.2n 0 550n 0 550.2n {vdd} 650n {vdd} 650.2n 0 750n 0 750.2n {vdd} 850n {vdd} 850.2n {vdd} 950n {vdd} 950.2n 0)
xcode2_buffer code2_ideal 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xncode2_inverter code2_ideal 0 0 vdd vdd ncode2 sky130_fd_sc_hd__inv_1
vcode3_source code3_ideal 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd} 350n {vdd} 350.2n {vdd} 450n {vdd} 450.2n 0 550n 0 550.2n {vdd} 650n {vdd} 650.2n {vdd} 750n {vdd} 750.2n {vdd} 850n {vdd} 850.2n 0 950n 0 950.2n {vdd})
xcode3_buffer code3_ideal 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xncode3_inverter code3_ideal 0 0 vdd vdd ncode3 sky130_fd_sc_hd__inv_1

* hold the units of both sides at the sampling state of code 512
xarray_p topp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code0 code1 code2 code3 vrefp vrefn vdd 0 dac_side_p
xarray_n topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ncode0 ncode1 ncode2 ncode3 vrefp vrefn vdd 0 dac_side_n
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

.tran 0.1n 1050n

.control
set num_threads=1
save v(topp) v(topn) v(xarray_p.xarray.xladder.bottom) v(xarray_n.xarray.xladder.bottom)
run

* preset every measure, so that a failed one is caught
set measures = ( nearly_1 nfinal_1 nearly_2 nfinal_2 nearly_3 nfinal_3 nearly_4 nfinal_4 nearly_5 nfinal_5 nearly_6 nfinal_6 nearly_7 nfinal_7 nearly_8 nfinal_8 nearly_9 nfinal_9 early_1 final_1 early_2 final_2 early_3 final_3 early_4 final_4 early_5 final_5 early_6 final_6 early_7 final_7 early_8 final_8 early_9 final_9 )
foreach m $measures
  let $m = -1e30
end

* sample both bottom plates 10 ns after each code edge and at the end of the step
* (P taps below; the N tap is L(16 - k) where P is at Lk)
* L16 to L8
meas tran early_1 find v(xarray_p.xarray.xladder.bottom) at=160n
meas tran nearly_1 find v(xarray_n.xarray.xladder.bottom) at=160n
meas tran final_1 find v(xarray_p.xarray.xladder.bottom) at=249n
meas tran nfinal_1 find v(xarray_n.xarray.xladder.bottom) at=249n
* L8 to L12
meas tran early_2 find v(xarray_p.xarray.xladder.bottom) at=260n
meas tran nearly_2 find v(xarray_n.xarray.xladder.bottom) at=260n
meas tran final_2 find v(xarray_p.xarray.xladder.bottom) at=349n
meas tran nfinal_2 find v(xarray_n.xarray.xladder.bottom) at=349n
* L12 to L11
meas tran early_3 find v(xarray_p.xarray.xladder.bottom) at=360n
meas tran nearly_3 find v(xarray_n.xarray.xladder.bottom) at=360n
meas tran final_3 find v(xarray_p.xarray.xladder.bottom) at=449n
meas tran nfinal_3 find v(xarray_n.xarray.xladder.bottom) at=449n
* L11 to L1
meas tran early_4 find v(xarray_p.xarray.xladder.bottom) at=460n
meas tran nearly_4 find v(xarray_n.xarray.xladder.bottom) at=460n
meas tran final_4 find v(xarray_p.xarray.xladder.bottom) at=549n
meas tran nfinal_4 find v(xarray_n.xarray.xladder.bottom) at=549n
* L1 to L16
meas tran early_5 find v(xarray_p.xarray.xladder.bottom) at=560n
meas tran nearly_5 find v(xarray_n.xarray.xladder.bottom) at=560n
meas tran final_5 find v(xarray_p.xarray.xladder.bottom) at=649n
meas tran nfinal_5 find v(xarray_n.xarray.xladder.bottom) at=649n
* L16 to L11
meas tran early_6 find v(xarray_p.xarray.xladder.bottom) at=660n
meas tran nearly_6 find v(xarray_n.xarray.xladder.bottom) at=660n
meas tran final_6 find v(xarray_p.xarray.xladder.bottom) at=749n
meas tran nfinal_6 find v(xarray_n.xarray.xladder.bottom) at=749n
* L11 to L13
meas tran early_7 find v(xarray_p.xarray.xladder.bottom) at=760n
meas tran nearly_7 find v(xarray_n.xarray.xladder.bottom) at=760n
meas tran final_7 find v(xarray_p.xarray.xladder.bottom) at=849n
meas tran nfinal_7 find v(xarray_n.xarray.xladder.bottom) at=849n
* L13 to L6
meas tran early_8 find v(xarray_p.xarray.xladder.bottom) at=860n
meas tran nearly_8 find v(xarray_n.xarray.xladder.bottom) at=860n
meas tran final_8 find v(xarray_p.xarray.xladder.bottom) at=949n
meas tran nfinal_8 find v(xarray_n.xarray.xladder.bottom) at=949n
* L6 to L10
meas tran early_9 find v(xarray_p.xarray.xladder.bottom) at=960n
meas tran nearly_9 find v(xarray_n.xarray.xladder.bottom) at=960n
meas tran final_9 find v(xarray_p.xarray.xladder.bottom) at=1049n
meas tran nfinal_9 find v(xarray_n.xarray.xladder.bottom) at=1049n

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
  let worst = 0
  let error = abs(early_1 - final_1)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_1 - nfinal_1)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_2 - final_2)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_2 - nfinal_2)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_3 - final_3)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_3 - nfinal_3)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_4 - final_4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_4 - nfinal_4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_5 - final_5)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_5 - nfinal_5)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_6 - final_6)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_6 - nfinal_6)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_7 - final_7)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_7 - nfinal_7)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_8 - final_8)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_8 - nfinal_8)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(early_9 - final_9)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(nearly_9 - nfinal_9)
  let worst = (worst + error + abs(worst - error))/2
  let settle_error_mv = 1e3*worst
  print settle_error_mv
else
  quit 1
end

* report the simulator's own time
rusage all
.endc
.end
