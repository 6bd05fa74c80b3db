Bootstrap switches tracking into both arrays, loaded by the comparator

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

* step the inputs once for each track phase, through 100 ohm: P at 1.2, 0, 0.6, 0.9
* and 0.3 V, N at 1.2 V less P
vinp_source vinp_ideal 0 pwl(0 1.2 425n 1.2 430n 0.0 825n 0.0 830n 0.6 1225n 0.6 1230n 0.9 1625n 0.9 1630n 0.3)
rinp vinp_ideal vinp 100
vinn_source vinn_ideal 0 pwl(0 0.0 425n 0.0 430n 1.2 825n 1.2 830n 0.6 1225n 0.6 1230n 0.3 1625n 0.3 1630n 0.9)
rinn vinn_ideal vinn 100

* drive track phases of 250 ns through a kit buffer for each switch and its wire, as in the macro
vtrack_source track_ideal 0 pwl(0 0 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 750n {vdd} 750.2n 0 900n 0 900.2n {vdd} 1150n {vdd} 1150.2n 0 1300n 0 1300.2n {vdd} 1550n {vdd} 1550.2n 0 1700n 0 1700.2n {vdd} 1950n {vdd} 1950.2n 0)
xtrackp_buffer track_ideal 0 0 vdd vdd trackp sky130_fd_sc_hd__buf_2
xtrackn_buffer track_ideal 0 0 vdd vdd trackn sky130_fd_sc_hd__buf_2
cwire_trackp trackp 0 15f
cwire_trackn trackn 0 15f

* load the switches with both arrays at the sampling state of code 512
xswitch_p vinp topp trackp vdd 0 bootstrap_switch
xswitch_n vinn topn trackn vdd 0 bootstrap_switch
xarray_p topp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
xarray_n topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vrefp vrefn vdd 0 dac_side_n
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

* hold a third switch output 10 mV below its input, for Ron, on its own clock buffer
xtrackq_buffer track_ideal 0 0 vdd vdd trackq sky130_fd_sc_hd__buf_2
xprobe vinp_ideal probe_out trackq vdd 0 bootstrap_switch
vprobe vinp_ideal probe_out dc 10m

.tran 0.5n 2100n

.control
set num_threads=1
save v(vinp_ideal) v(vinn_ideal) v(vinp) v(vinn) v(topp) v(topn) v(vdd) v(trackp) v(trackn) i(vprobe)
+ v(xswitch_p.gate) v(xswitch_p.boost_top) v(xswitch_p.boost_bottom) v(xswitch_p.pass_gate) v(xswitch_p.cascode) v(xswitch_p.hold) v(xswitch_p.hold_late) v(xswitch_p.delay)
+ v(xswitch_n.gate) v(xswitch_n.boost_top) v(xswitch_n.boost_bottom) v(xswitch_n.pass_gate) v(xswitch_n.cascode) v(xswitch_n.hold) v(xswitch_n.hold_late) v(xswitch_n.delay)
run

* preset every measure, so that a failed one is caught
set measures = ( top_p_0 top_n_0 input_p_0 input_n_0 probe_0 gate_p_0 gate_n_0 tracking_0 holding_0 held_p_0 held_n_0 pin_p_0 pin_n_0 top_p_1 top_n_1 input_p_1 input_n_1 probe_1 gate_p_1 gate_n_1 tracking_1 holding_1 held_p_1 held_n_1 pin_p_1 pin_n_1 top_p_2 top_n_2 input_p_2 input_n_2 probe_2 gate_p_2 gate_n_2 tracking_2 holding_2 held_p_2 held_n_2 pin_p_2 pin_n_2 top_p_3 top_n_3 input_p_3 input_n_3 probe_3 gate_p_3 gate_n_3 tracking_3 holding_3 held_p_3 held_n_3 pin_p_3 pin_n_3 top_p_4 top_n_4 input_p_4 input_n_4 probe_4 gate_p_4 gate_n_4 tracking_4 holding_4 held_p_4 held_n_4 pin_p_4 pin_n_4 supply stress_peak junction_min body_source_peak cascode_junction_peak )
foreach m $measures
  let $m = -1e30
end

* sample the end of each track phase
meas tran top_p_0 find v(topp) at=349n
meas tran top_n_0 find v(topn) at=349n
meas tran input_p_0 find v(vinp_ideal) at=349n
meas tran input_n_0 find v(vinn_ideal) at=349n
meas tran probe_0 find i(vprobe) at=349n
meas tran gate_p_0 find v(xswitch_p.gate) at=349n
meas tran gate_n_0 find v(xswitch_n.gate) at=349n
meas tran top_p_1 find v(topp) at=749n
meas tran top_n_1 find v(topn) at=749n
meas tran input_p_1 find v(vinp_ideal) at=749n
meas tran input_n_1 find v(vinn_ideal) at=749n
meas tran probe_1 find i(vprobe) at=749n
meas tran gate_p_1 find v(xswitch_p.gate) at=749n
meas tran gate_n_1 find v(xswitch_n.gate) at=749n
meas tran top_p_2 find v(topp) at=1149n
meas tran top_n_2 find v(topn) at=1149n
meas tran input_p_2 find v(vinp_ideal) at=1149n
meas tran input_n_2 find v(vinn_ideal) at=1149n
meas tran probe_2 find i(vprobe) at=1149n
meas tran gate_p_2 find v(xswitch_p.gate) at=1149n
meas tran gate_n_2 find v(xswitch_n.gate) at=1149n
meas tran top_p_3 find v(topp) at=1549n
meas tran top_n_3 find v(topn) at=1549n
meas tran input_p_3 find v(vinp_ideal) at=1549n
meas tran input_n_3 find v(vinn_ideal) at=1549n
meas tran probe_3 find i(vprobe) at=1549n
meas tran gate_p_3 find v(xswitch_p.gate) at=1549n
meas tran gate_n_3 find v(xswitch_n.gate) at=1549n
meas tran top_p_4 find v(topp) at=1949n
meas tran top_n_4 find v(topn) at=1949n
meas tran input_p_4 find v(vinp_ideal) at=1949n
meas tran input_n_4 find v(vinn_ideal) at=1949n
meas tran probe_4 find i(vprobe) at=1949n
meas tran gate_p_4 find v(xswitch_p.gate) at=1949n
meas tran gate_n_4 find v(xswitch_n.gate) at=1949n

* sample the held top plates 70 ns after each sample edge, and the lowest pin voltage within 5 ns of it
meas tran held_p_0 find v(topp) at=420n
meas tran held_n_0 find v(topn) at=420n
meas tran pin_p_0 min v(vinp) from=350n to=355n
meas tran pin_n_0 min v(vinn) from=350n to=355n
meas tran held_p_1 find v(topp) at=820n
meas tran held_n_1 find v(topn) at=820n
meas tran pin_p_1 min v(vinp) from=750n to=755n
meas tran pin_n_1 min v(vinn) from=750n to=755n
meas tran held_p_2 find v(topp) at=1220n
meas tran held_n_2 find v(topn) at=1220n
meas tran pin_p_2 min v(vinp) from=1150n to=1155n
meas tran pin_n_2 min v(vinn) from=1150n to=1155n
meas tran held_p_3 find v(topp) at=1620n
meas tran held_n_3 find v(topn) at=1620n
meas tran pin_p_3 min v(vinp) from=1550n to=1555n
meas tran pin_n_3 min v(vinn) from=1550n to=1555n
meas tran held_p_4 find v(topp) at=2020n
meas tran held_n_4 find v(topn) at=2020n
meas tran pin_p_4 min v(vinp) from=1950n to=1955n
meas tran pin_n_4 min v(vinn) from=1950n to=1955n
meas tran supply find v(vdd) at=349n

* find the largest gate-source, gate-drain and drain-source voltage of any device of
* either switch, against the supply at the cell
let stress = 0*v(vdd)
foreach difference v(xswitch_p.gate)-v(vinp) v(xswitch_p.gate)-v(topp) v(vinp)-v(topp) v(xswitch_p.boost_bottom)-v(xswitch_p.gate) v(xswitch_p.boost_bottom)-v(vinp) v(xswitch_p.hold_late) v(xswitch_p.boost_bottom)-v(xswitch_p.hold_late) v(xswitch_p.boost_bottom) v(xswitch_p.gate)-v(vdd) v(xswitch_p.boost_top)-v(xswitch_p.gate) v(xswitch_p.boost_top)-v(vdd) v(xswitch_p.boost_top)-v(xswitch_p.pass_gate) v(xswitch_p.gate)-v(xswitch_p.pass_gate) v(xswitch_p.boost_bottom)-v(xswitch_p.pass_gate) v(xswitch_p.boost_bottom)-v(trackp) v(xswitch_p.pass_gate)-v(trackp) v(xswitch_p.cascode)-v(vdd) v(xswitch_p.cascode)-v(xswitch_p.gate) v(xswitch_p.hold) v(xswitch_p.cascode)-v(xswitch_p.hold) v(xswitch_p.cascode) v(xswitch_p.hold)-v(vdd) v(trackp)-v(vdd) v(xswitch_p.hold)-v(trackp) v(trackp) v(xswitch_p.hold_late)-v(trackp) v(xswitch_p.hold_late)-v(vdd) v(xswitch_p.delay)-v(trackp) v(xswitch_p.delay)-v(xswitch_p.hold_late)
  let stress = (stress + abs($difference) + abs(stress - abs($difference)))/2
end
foreach difference v(xswitch_n.gate)-v(vinn) v(xswitch_n.gate)-v(topn) v(vinn)-v(topn) v(xswitch_n.boost_bottom)-v(xswitch_n.gate) v(xswitch_n.boost_bottom)-v(vinn) v(xswitch_n.hold_late) v(xswitch_n.boost_bottom)-v(xswitch_n.hold_late) v(xswitch_n.boost_bottom) v(xswitch_n.gate)-v(vdd) v(xswitch_n.boost_top)-v(xswitch_n.gate) v(xswitch_n.boost_top)-v(vdd) v(xswitch_n.boost_top)-v(xswitch_n.pass_gate) v(xswitch_n.gate)-v(xswitch_n.pass_gate) v(xswitch_n.boost_bottom)-v(xswitch_n.pass_gate) v(xswitch_n.boost_bottom)-v(trackn) v(xswitch_n.pass_gate)-v(trackn) v(xswitch_n.cascode)-v(vdd) v(xswitch_n.cascode)-v(xswitch_n.gate) v(xswitch_n.hold) v(xswitch_n.cascode)-v(xswitch_n.hold) v(xswitch_n.cascode) v(xswitch_n.hold)-v(vdd) v(trackn)-v(vdd) v(xswitch_n.hold)-v(trackn) v(trackn) v(xswitch_n.hold_late)-v(trackn) v(xswitch_n.hold_late)-v(vdd) v(xswitch_n.delay)-v(trackn) v(xswitch_n.delay)-v(xswitch_n.hold_late)
  let stress = (stress + abs($difference) + abs(stress - abs($difference)))/2
end
let stress = stress/v(vdd)
meas tran stress_peak max stress

* repeat at the end of each track and each hold phase, when every node has settled
meas tran tracking_0 find stress at=349n
meas tran holding_0 find stress at=499n
meas tran tracking_1 find stress at=749n
meas tran holding_1 find stress at=899n
meas tran tracking_2 find stress at=1149n
meas tran holding_2 find stress at=1299n
meas tran tracking_3 find stress at=1549n
meas tran holding_3 find stress at=1699n
meas tran tracking_4 find stress at=1949n
meas tran holding_4 find stress at=2099n

* find the least reverse bias, n diffusions above VSS and p diffusions below their well
let junction = v(vdd)
foreach bias v(vinp) v(topp) v(xswitch_p.boost_bottom) v(xswitch_p.pass_gate) v(xswitch_p.cascode) v(xswitch_p.hold) v(xswitch_p.hold_late) v(xswitch_p.delay) v(xswitch_p.gate) v(xswitch_p.boost_top) v(xswitch_p.boost_top)-v(vdd) v(xswitch_p.boost_top)-v(xswitch_p.gate) v(xswitch_p.boost_top)-v(xswitch_p.pass_gate) v(vdd)-v(xswitch_p.cascode) v(vdd)-v(xswitch_p.hold) v(vdd)-v(xswitch_p.hold_late) v(xswitch_p.gate)-v(xswitch_p.cascode)
  let junction = (junction + ($bias) - abs(junction - ($bias)))/2
end
foreach bias v(vinn) v(topn) v(xswitch_n.boost_bottom) v(xswitch_n.pass_gate) v(xswitch_n.cascode) v(xswitch_n.hold) v(xswitch_n.hold_late) v(xswitch_n.delay) v(xswitch_n.gate) v(xswitch_n.boost_top) v(xswitch_n.boost_top)-v(vdd) v(xswitch_n.boost_top)-v(xswitch_n.gate) v(xswitch_n.boost_top)-v(xswitch_n.pass_gate) v(vdd)-v(xswitch_n.cascode) v(vdd)-v(xswitch_n.hold) v(vdd)-v(xswitch_n.hold_late) v(xswitch_n.gate)-v(xswitch_n.cascode)
  let junction = (junction + ($bias) - abs(junction - ($bias)))/2
end
meas tran junction_min min junction

* find the largest reverse body-source voltage of any switch device, the source being the
* diffusion nearer the body's level, over the whole run
let body_source = 0*v(vdd)
foreach bias ((v(topp))+(v(vinp))-abs((v(topp))-(v(vinp))))/2-(0*v(vdd)) ((v(vinp))+(v(xswitch_p.boost_bottom))-abs((v(vinp))-(v(xswitch_p.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_p.boost_bottom))+(0*v(vdd))-abs((v(xswitch_p.boost_bottom))-(0*v(vdd))))/2-(0*v(vdd)) (v(xswitch_p.boost_top))-((v(xswitch_p.boost_top))+(v(vdd))+abs((v(xswitch_p.boost_top))-(v(vdd))))/2 (v(xswitch_p.boost_top))-((v(xswitch_p.gate))+(v(xswitch_p.boost_top))+abs((v(xswitch_p.gate))-(v(xswitch_p.boost_top))))/2 (v(xswitch_p.boost_top))-((v(xswitch_p.pass_gate))+(v(xswitch_p.boost_top))+abs((v(xswitch_p.pass_gate))-(v(xswitch_p.boost_top))))/2 ((v(xswitch_p.pass_gate))+(v(xswitch_p.boost_bottom))-abs((v(xswitch_p.pass_gate))-(v(xswitch_p.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_p.pass_gate))+(v(xswitch_p.boost_bottom))-abs((v(xswitch_p.pass_gate))-(v(xswitch_p.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_p.gate))+(v(xswitch_p.cascode))-abs((v(xswitch_p.gate))-(v(xswitch_p.cascode))))/2-(v(xswitch_p.cascode)) ((v(xswitch_p.cascode))+(0*v(vdd))-abs((v(xswitch_p.cascode))-(0*v(vdd))))/2-(0*v(vdd)) (v(vdd))-((v(xswitch_p.cascode))+(v(vdd))+abs((v(xswitch_p.cascode))-(v(vdd))))/2 (v(vdd))-((v(xswitch_p.hold))+(v(vdd))+abs((v(xswitch_p.hold))-(v(vdd))))/2 ((v(xswitch_p.hold))+(0*v(vdd))-abs((v(xswitch_p.hold))-(0*v(vdd))))/2-(0*v(vdd)) (v(vdd))-((v(xswitch_p.hold_late))+(v(vdd))+abs((v(xswitch_p.hold_late))-(v(vdd))))/2 ((v(xswitch_p.hold_late))+(v(xswitch_p.delay))-abs((v(xswitch_p.hold_late))-(v(xswitch_p.delay))))/2-(0*v(vdd))
  let body_source = (body_source + ($bias) + abs(body_source - ($bias)))/2
end
foreach bias ((v(topn))+(v(vinn))-abs((v(topn))-(v(vinn))))/2-(0*v(vdd)) ((v(vinn))+(v(xswitch_n.boost_bottom))-abs((v(vinn))-(v(xswitch_n.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_n.boost_bottom))+(0*v(vdd))-abs((v(xswitch_n.boost_bottom))-(0*v(vdd))))/2-(0*v(vdd)) (v(xswitch_n.boost_top))-((v(xswitch_n.boost_top))+(v(vdd))+abs((v(xswitch_n.boost_top))-(v(vdd))))/2 (v(xswitch_n.boost_top))-((v(xswitch_n.gate))+(v(xswitch_n.boost_top))+abs((v(xswitch_n.gate))-(v(xswitch_n.boost_top))))/2 (v(xswitch_n.boost_top))-((v(xswitch_n.pass_gate))+(v(xswitch_n.boost_top))+abs((v(xswitch_n.pass_gate))-(v(xswitch_n.boost_top))))/2 ((v(xswitch_n.pass_gate))+(v(xswitch_n.boost_bottom))-abs((v(xswitch_n.pass_gate))-(v(xswitch_n.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_n.pass_gate))+(v(xswitch_n.boost_bottom))-abs((v(xswitch_n.pass_gate))-(v(xswitch_n.boost_bottom))))/2-(0*v(vdd)) ((v(xswitch_n.gate))+(v(xswitch_n.cascode))-abs((v(xswitch_n.gate))-(v(xswitch_n.cascode))))/2-(v(xswitch_n.cascode)) ((v(xswitch_n.cascode))+(0*v(vdd))-abs((v(xswitch_n.cascode))-(0*v(vdd))))/2-(0*v(vdd)) (v(vdd))-((v(xswitch_n.cascode))+(v(vdd))+abs((v(xswitch_n.cascode))-(v(vdd))))/2 (v(vdd))-((v(xswitch_n.hold))+(v(vdd))+abs((v(xswitch_n.hold))-(v(vdd))))/2 ((v(xswitch_n.hold))+(0*v(vdd))-abs((v(xswitch_n.hold))-(0*v(vdd))))/2-(0*v(vdd)) (v(vdd))-((v(xswitch_n.hold_late))+(v(vdd))+abs((v(xswitch_n.hold_late))-(v(vdd))))/2 ((v(xswitch_n.hold_late))+(v(xswitch_n.delay))-abs((v(xswitch_n.hold_late))-(v(xswitch_n.delay))))/2-(0*v(vdd))
  let body_source = (body_source + ($bias) + abs(body_source - ($bias)))/2
end
meas tran body_source_peak max body_source

* find the reverse bias of the cascode M9's drain, the boosted gate, to its body
let cascode_junction = ((v(xswitch_p.gate)-v(xswitch_p.cascode)) + (v(xswitch_n.gate)-v(xswitch_n.cascode)) + abs((v(xswitch_p.gate)-v(xswitch_p.cascode)) - (v(xswitch_n.gate)-v(xswitch_n.cascode))))/2
meas tran cascode_junction_peak max cascode_junction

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
  let track_error = 0
  let ron = 0
  let boost = 10
  let settled = 0
  let sample_error = 0
  let dip = 0
  let track_error = (track_error + abs(top_p_0-input_p_0) + abs(track_error - abs(top_p_0-input_p_0)))/2
  let boost = (boost + (gate_p_0-input_p_0)/supply - abs(boost - (gate_p_0-input_p_0)/supply))/2
  let track_error = (track_error + abs(top_n_0-input_n_0) + abs(track_error - abs(top_n_0-input_n_0)))/2
  let boost = (boost + (gate_n_0-input_n_0)/supply - abs(boost - (gate_n_0-input_n_0)/supply))/2
  let ron = (ron + 0.01/abs(probe_0) + abs(ron - 0.01/abs(probe_0)))/2
  let error = abs((held_p_0 - held_n_0) - (input_p_0 - input_n_0))
  let sample_error = (sample_error + error + abs(sample_error - error))/2
  let dip = (dip + (input_p_0 - pin_p_0) + abs(dip - (input_p_0 - pin_p_0)))/2
  let dip = (dip + (input_n_0 - pin_n_0) + abs(dip - (input_n_0 - pin_n_0)))/2
  let settled = (settled + tracking_0 + abs(settled - tracking_0))/2
  let settled = (settled + holding_0 + abs(settled - holding_0))/2
  let track_error = (track_error + abs(top_p_1-input_p_1) + abs(track_error - abs(top_p_1-input_p_1)))/2
  let boost = (boost + (gate_p_1-input_p_1)/supply - abs(boost - (gate_p_1-input_p_1)/supply))/2
  let track_error = (track_error + abs(top_n_1-input_n_1) + abs(track_error - abs(top_n_1-input_n_1)))/2
  let boost = (boost + (gate_n_1-input_n_1)/supply - abs(boost - (gate_n_1-input_n_1)/supply))/2
  let ron = (ron + 0.01/abs(probe_1) + abs(ron - 0.01/abs(probe_1)))/2
  let error = abs((held_p_1 - held_n_1) - (input_p_1 - input_n_1))
  let sample_error = (sample_error + error + abs(sample_error - error))/2
  let dip = (dip + (input_p_1 - pin_p_1) + abs(dip - (input_p_1 - pin_p_1)))/2
  let dip = (dip + (input_n_1 - pin_n_1) + abs(dip - (input_n_1 - pin_n_1)))/2
  let settled = (settled + tracking_1 + abs(settled - tracking_1))/2
  let settled = (settled + holding_1 + abs(settled - holding_1))/2
  let track_error = (track_error + abs(top_p_2-input_p_2) + abs(track_error - abs(top_p_2-input_p_2)))/2
  let boost = (boost + (gate_p_2-input_p_2)/supply - abs(boost - (gate_p_2-input_p_2)/supply))/2
  let track_error = (track_error + abs(top_n_2-input_n_2) + abs(track_error - abs(top_n_2-input_n_2)))/2
  let boost = (boost + (gate_n_2-input_n_2)/supply - abs(boost - (gate_n_2-input_n_2)/supply))/2
  let ron = (ron + 0.01/abs(probe_2) + abs(ron - 0.01/abs(probe_2)))/2
  let error = abs((held_p_2 - held_n_2) - (input_p_2 - input_n_2))
  let sample_error = (sample_error + error + abs(sample_error - error))/2
  let dip = (dip + (input_p_2 - pin_p_2) + abs(dip - (input_p_2 - pin_p_2)))/2
  let dip = (dip + (input_n_2 - pin_n_2) + abs(dip - (input_n_2 - pin_n_2)))/2
  let settled = (settled + tracking_2 + abs(settled - tracking_2))/2
  let settled = (settled + holding_2 + abs(settled - holding_2))/2
  let track_error = (track_error + abs(top_p_3-input_p_3) + abs(track_error - abs(top_p_3-input_p_3)))/2
  let boost = (boost + (gate_p_3-input_p_3)/supply - abs(boost - (gate_p_3-input_p_3)/supply))/2
  let track_error = (track_error + abs(top_n_3-input_n_3) + abs(track_error - abs(top_n_3-input_n_3)))/2
  let boost = (boost + (gate_n_3-input_n_3)/supply - abs(boost - (gate_n_3-input_n_3)/supply))/2
  let ron = (ron + 0.01/abs(probe_3) + abs(ron - 0.01/abs(probe_3)))/2
  let error = abs((held_p_3 - held_n_3) - (input_p_3 - input_n_3))
  let sample_error = (sample_error + error + abs(sample_error - error))/2
  let dip = (dip + (input_p_3 - pin_p_3) + abs(dip - (input_p_3 - pin_p_3)))/2
  let dip = (dip + (input_n_3 - pin_n_3) + abs(dip - (input_n_3 - pin_n_3)))/2
  let settled = (settled + tracking_3 + abs(settled - tracking_3))/2
  let settled = (settled + holding_3 + abs(settled - holding_3))/2
  let track_error = (track_error + abs(top_p_4-input_p_4) + abs(track_error - abs(top_p_4-input_p_4)))/2
  let boost = (boost + (gate_p_4-input_p_4)/supply - abs(boost - (gate_p_4-input_p_4)/supply))/2
  let track_error = (track_error + abs(top_n_4-input_n_4) + abs(track_error - abs(top_n_4-input_n_4)))/2
  let boost = (boost + (gate_n_4-input_n_4)/supply - abs(boost - (gate_n_4-input_n_4)/supply))/2
  let ron = (ron + 0.01/abs(probe_4) + abs(ron - 0.01/abs(probe_4)))/2
  let error = abs((held_p_4 - held_n_4) - (input_p_4 - input_n_4))
  let sample_error = (sample_error + error + abs(sample_error - error))/2
  let dip = (dip + (input_p_4 - pin_p_4) + abs(dip - (input_p_4 - pin_p_4)))/2
  let dip = (dip + (input_n_4 - pin_n_4) + abs(dip - (input_n_4 - pin_n_4)))/2
  let settled = (settled + tracking_4 + abs(settled - tracking_4))/2
  let settled = (settled + holding_4 + abs(settled - holding_4))/2
  let track_error_lsb = track_error/2.34375m
  let ron_ohm = ron
  let boost_ratio = boost
  let stress_ratio = settled
  let stress_peak_ratio = stress_peak
  let junction_forward_v = -junction_min
  let body_source_v = body_source_peak
  let cascode_junction_v = cascode_junction_peak
  let sample_error_lsb = sample_error/2.34375m
  let input_dip_mv = 1e3*dip
  print track_error_lsb
  print ron_ohm
  print boost_ratio
  print stress_ratio
  print stress_peak_ratio
  print junction_forward_v
  print body_source_v
  print cascode_junction_v
  print sample_error_lsb
  print input_dip_mv
else
  quit 1
end

* report the simulator's own time
rusage all
.endc
.end
