Bootstrap switch tracking into the array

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

* step the input once for each track phase, through 100 ohm
vin_source vin_ideal 0 pwl(0 1.2 425n 1.2 430n 0.0 825n 0.0 830n 0.6 1225n 0.6 1230n 0.9 1625n 0.9 1630n 0.3)
rin vin_ideal vin 100

* drive track phases of 250 ns through a kit buffer
vtrack_source track_ideal 0 pwl(0 0 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 750n {vdd} 750.2n 0 900n 0 900.2n {vdd} 1150n {vdd} 1150.2n 0 1300n 0 1300.2n {vdd} 1550n {vdd} 1550.2n 0 1700n 0 1700.2n {vdd} 1950n {vdd} 1950.2n 0)
xtrack_buffer track_ideal 0 0 vdd vdd track sky130_fd_sc_hd__buf_1

* load the switch with the P array at the sampling state, code 1111 on the ladder unit
xswitch vin top track vdd 0 bootstrap_switch
xarray top vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vrefp vrefn vdd 0 dac_side_p
.include $ROOT/spice/dac_side.spice

* hold a second switch output 10 mV below its input, for Ron
xprobe vin_ideal probe_out track vdd 0 bootstrap_switch
vprobe vin_ideal probe_out dc 10m

.tran 0.5n 2100n

.control
set num_threads=1
save v(vin_ideal) v(vin) v(top) v(vdd) v(track) i(vprobe) v(xswitch.gate) v(xswitch.boost_top) v(xswitch.boost_bottom)
+ v(xswitch.pass_gate) v(xswitch.cascode) v(xswitch.hold) v(xswitch.hold_late) v(xswitch.delay)
run

* preset every measure, so that a failed one is caught
set measures = ( top_0 input_0 probe_0 gate_0 tracking_0 holding_0 top_1 input_1 probe_1 gate_1 tracking_1 holding_1 top_2 input_2 probe_2 gate_2 tracking_2 holding_2 top_3 input_3 probe_3 gate_3 tracking_3 holding_3 top_4 input_4 probe_4 gate_4 tracking_4 holding_4 supply stress_peak junction_min )
foreach m $measures
  let $m = -1e30
end

* sample the end of each track phase
meas tran top_0 find v(top) at=349n
meas tran input_0 find v(vin_ideal) at=349n
meas tran probe_0 find i(vprobe) at=349n
meas tran gate_0 find v(xswitch.gate) at=349n
meas tran top_1 find v(top) at=749n
meas tran input_1 find v(vin_ideal) at=749n
meas tran probe_1 find i(vprobe) at=749n
meas tran gate_1 find v(xswitch.gate) at=749n
meas tran top_2 find v(top) at=1149n
meas tran input_2 find v(vin_ideal) at=1149n
meas tran probe_2 find i(vprobe) at=1149n
meas tran gate_2 find v(xswitch.gate) at=1149n
meas tran top_3 find v(top) at=1549n
meas tran input_3 find v(vin_ideal) at=1549n
meas tran probe_3 find i(vprobe) at=1549n
meas tran gate_3 find v(xswitch.gate) at=1549n
meas tran top_4 find v(top) at=1949n
meas tran input_4 find v(vin_ideal) at=1949n
meas tran probe_4 find i(vprobe) at=1949n
meas tran gate_4 find v(xswitch.gate) at=1949n
meas tran supply find v(vdd) at=349n

* find the largest gate-source, gate-drain and drain-source voltage of any device, against the supply at the cell
let stress = 0*v(top)
foreach difference v(xswitch.gate)-v(vin) v(xswitch.gate)-v(top) v(vin)-v(top) v(xswitch.boost_bottom)-v(xswitch.gate) v(xswitch.boost_bottom)-v(vin) v(xswitch.hold_late) v(xswitch.boost_bottom)-v(xswitch.hold_late) v(xswitch.boost_bottom) v(xswitch.gate)-v(vdd) v(xswitch.boost_top)-v(xswitch.gate) v(xswitch.boost_top)-v(vdd) v(xswitch.boost_top)-v(xswitch.pass_gate) v(xswitch.gate)-v(xswitch.pass_gate) v(xswitch.boost_bottom)-v(xswitch.pass_gate) v(xswitch.boost_bottom)-v(track) v(xswitch.pass_gate)-v(track) v(xswitch.cascode)-v(vdd) v(xswitch.cascode)-v(xswitch.gate) v(xswitch.hold) v(xswitch.cascode)-v(xswitch.hold) v(xswitch.cascode) v(xswitch.hold)-v(vdd) v(track)-v(vdd) v(xswitch.hold)-v(track) v(track) v(xswitch.hold_late)-v(track) v(xswitch.hold_late)-v(vdd) v(xswitch.delay)-v(track) v(xswitch.delay)-v(xswitch.hold_late)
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
foreach bias v(vin) v(top) v(xswitch.boost_bottom) v(xswitch.pass_gate) v(xswitch.cascode) v(xswitch.hold) v(xswitch.hold_late) v(xswitch.delay) v(xswitch.gate) v(xswitch.boost_top) v(xswitch.boost_top)-v(vdd) v(xswitch.boost_top)-v(xswitch.gate) v(xswitch.boost_top)-v(xswitch.pass_gate) v(vdd)-v(xswitch.cascode) v(vdd)-v(xswitch.hold) v(vdd)-v(xswitch.hold_late)
  let junction = (junction + ($bias) - abs(junction - ($bias)))/2
end
meas tran junction_min min junction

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
  let track_error = (track_error + abs(top_0-input_0) + abs(track_error - abs(top_0-input_0)))/2
  let ron = (ron + 0.01/abs(probe_0) + abs(ron - 0.01/abs(probe_0)))/2
  let boost = (boost + (gate_0-input_0)/supply - abs(boost - (gate_0-input_0)/supply))/2
  let settled = (settled + tracking_0 + abs(settled - tracking_0))/2
  let settled = (settled + holding_0 + abs(settled - holding_0))/2
  let track_error = (track_error + abs(top_1-input_1) + abs(track_error - abs(top_1-input_1)))/2
  let ron = (ron + 0.01/abs(probe_1) + abs(ron - 0.01/abs(probe_1)))/2
  let boost = (boost + (gate_1-input_1)/supply - abs(boost - (gate_1-input_1)/supply))/2
  let settled = (settled + tracking_1 + abs(settled - tracking_1))/2
  let settled = (settled + holding_1 + abs(settled - holding_1))/2
  let track_error = (track_error + abs(top_2-input_2) + abs(track_error - abs(top_2-input_2)))/2
  let ron = (ron + 0.01/abs(probe_2) + abs(ron - 0.01/abs(probe_2)))/2
  let boost = (boost + (gate_2-input_2)/supply - abs(boost - (gate_2-input_2)/supply))/2
  let settled = (settled + tracking_2 + abs(settled - tracking_2))/2
  let settled = (settled + holding_2 + abs(settled - holding_2))/2
  let track_error = (track_error + abs(top_3-input_3) + abs(track_error - abs(top_3-input_3)))/2
  let ron = (ron + 0.01/abs(probe_3) + abs(ron - 0.01/abs(probe_3)))/2
  let boost = (boost + (gate_3-input_3)/supply - abs(boost - (gate_3-input_3)/supply))/2
  let settled = (settled + tracking_3 + abs(settled - tracking_3))/2
  let settled = (settled + holding_3 + abs(settled - holding_3))/2
  let track_error = (track_error + abs(top_4-input_4) + abs(track_error - abs(top_4-input_4)))/2
  let ron = (ron + 0.01/abs(probe_4) + abs(ron - 0.01/abs(probe_4)))/2
  let boost = (boost + (gate_4-input_4)/supply - abs(boost - (gate_4-input_4)/supply))/2
  let settled = (settled + tracking_4 + abs(settled - tracking_4))/2
  let settled = (settled + holding_4 + abs(settled - holding_4))/2
  let track_error_lsb = track_error/2.34375m
  let ron_ohm = ron
  let boost_ratio = boost
  let stress_ratio = settled
  let stress_peak_ratio = stress_peak
  let junction_forward_v = -junction_min
  print track_error_lsb
  print ron_ohm
  print boost_ratio
  print stress_ratio
  print stress_peak_ratio
  print junction_forward_v
end
.endc
.end
