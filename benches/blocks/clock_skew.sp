Sample clock skew into both switches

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

* drive CLK high for 100 ns from 20 ns and RST_N high, both through kit buffers
vclk_source clk_ideal 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
xclk_buffer clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
vreset_source reset_ideal 0 {vdd}
xreset_buffer reset_ideal 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xclock clk rst_n track_p track_n track_t track_l vdd 0 sample_clock

* load the switches with both arrays at the sampling state of code 512, inputs 0.9 V and
* 0.3 V through 100 ohm, and the top plates with the comparator
vinp_source inp_ideal 0 0.9
rinp inp_ideal inp 100
vinn_source inn_ideal 0 0.3
rinn inn_ideal inn 100
xswitch_p inp topp track_p vdd 0 bootstrap_switch
xswitch_n inn topn track_n vdd 0 bootstrap_switch
xarray_p topp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
xarray_n topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vrefp vrefn vdd 0 dac_side_n
.include $ROOT/spice/dac_side.spice
xbias vbp vbn vdd 0 bias
cwire_vbp vbp 0 15f
xckc_driver vdd 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_1
xcomparator topp topn ckc dec ready vbp vdd 0 comparator
.include $ROOT/spice/comparator.spice
xdec_load dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_1
xready_load ready 0 0 vdd vdd ready_l sky130_fd_sc_hd__buf_1

* clock wires as in the macro
cwire_track_p track_p 0 15f
cwire_track_n track_n 0 15f

* load TRACK_T and TRACK_L with kit inverters in place of the timer and logic inputs
xtimer_load track_t 0 0 vdd vdd timer_load sky130_fd_sc_hd__inv_1
xlogic_load track_l 0 0 vdd vdd logic_load sky130_fd_sc_hd__inv_1

.tran 0.1n 150n

.control
set num_threads=1
save v(clk) v(track_p) v(track_n) v(track_t) v(track_l) v(vdd)
run

* preset every measure, so that a failed one is caught
set measures = ( supply rise_p rise_n fall_p fall_n clock_fall )
foreach m $measures
  let $m = -1e30
end

* time the edges at half the supply
meas tran supply find v(vdd) at=15n
let half = supply/2
meas tran rise_p when v(track_p)=$&half rise=1
meas tran rise_n when v(track_n)=$&half rise=1
meas tran fall_p when v(track_p)=$&half fall=1
meas tran fall_n when v(track_n)=$&half fall=1
meas tran clock_fall when v(clk)=$&half fall=1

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
  let skew_ps = 1e12*abs(rise_p - rise_n)
  let other = 1e12*abs(fall_p - fall_n)
  let skew_ps = (skew_ps + other + abs(skew_ps - other))/2
  let delay_ps = 1e12*(fall_p - clock_fall)
  print skew_ps
  print delay_ps
end

* report the simulator's own time
rusage all
.endc
.end
