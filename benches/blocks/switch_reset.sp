Bootstrap switches held off by reset while the supplies ramp, comparator on the top plates

* ramp the supplies from zero over 1 us, through the package
vdd_source vdd_ideal 0 pwl(0 0 1u {vdd})
rvdd vdd_ideal vdd_package 0.5
lvdd vdd_package vdd 1n
vrefp_source vrefp_ideal 0 pwl(0 0 1u {vref})
rrefp vrefp_ideal vrefp_package 10
lrefp vrefp_package vrefp 2n
vrefn_source vrefn_ideal 0 0
rrefn vrefn_ideal vrefn_package 10
lrefn vrefn_package vrefn 2n
xdecap vrefp vrefn 0 reference_decap

* hold CLK high throughout and RST_N low until 2 us, both through kit buffers on the ramping supply
vclk_source clk_ideal 0 pwl(0 0 1u {vdd})
xclk_buffer clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
vreset_source reset_ideal 0 pwl(0 0 2u 0 2.0002u {vdd})
xreset_buffer reset_ideal 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xclock clk rst_n track_p track_n track_t track_l vdd 0 sample_clock

* load both switches with their arrays at the sampling state of code 512, inputs at
* 0.9 and 0.3 V through 100 ohm, clock wires as in the macro
vin_source vin_ideal 0 0.9
rin vin_ideal vin 100
vinn_source vinn_ideal 0 0.3
rinn vinn_ideal vinn 100
cwire_track_p track_p 0 15f
cwire_track_n track_n 0 15f
xswitch vin top track_p vdd 0 bootstrap_switch
xswitch_n vinn topn track_n vdd 0 bootstrap_switch
xarray top vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
xarray_n topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vrefp vrefn vdd 0 dac_side_n
.include $ROOT/spice/dac_side.spice

* load the top plates with the comparator, latch in reset, preamp tail from the bias block
xbias vbp vbn vdd 0 bias
cwire_vbp vbp 0 15f
xckc_driver vdd 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_1
xcomparator top topn ckc dec ready vbp vdd 0 comparator
.include $ROOT/spice/comparator.spice
xdec_load dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_1
xready_load ready 0 0 vdd vdd ready_l sky130_fd_sc_hd__buf_1

* load the other outputs with kit inverters
xtimer_load track_t 0 0 vdd vdd timer_load sky130_fd_sc_hd__inv_1
xlogic_load track_l 0 0 vdd vdd logic_load sky130_fd_sc_hd__inv_1

.tran 1n 2.25u

.control
set num_threads=1
save v(vdd) v(top) v(vin_ideal) v(track_p) v(xswitch.gate) v(xswitch.boost_top) v(xswitch.boost_bottom)
run

* preset every measure, so that a failed one is caught
set measures = ( gate_peak track_peak charge supply top_after input_after )
foreach m $measures
  let $m = -1e30
end

* sample the gate while reset is low, the boost charge at its end and the tracking 250 ns after release
meas tran gate_peak max v(xswitch.gate) from=0 to=1.99u
meas tran track_peak max v(track_p) from=0 to=1.99u
let boost = v(xswitch.boost_top) - v(xswitch.boost_bottom)
meas tran charge find boost at=1.99u
meas tran supply find v(vdd) at=1.99u
meas tran top_after find v(top) at=2.249u
meas tran input_after find v(vin_ideal) at=2.249u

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
  let reset_gate_v = gate_peak
  let boost_charge_ratio = charge/supply
  let first_track_error_lsb = abs(top_after - input_after)/2.34375m
  print reset_gate_v
  print boost_charge_ratio
  print first_track_error_lsb
end

* report the simulator's own time
rusage all
.endc
.end
