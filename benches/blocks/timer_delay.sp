* async timer: settling delay of each DELAY setting

* one timer with a comparator stand-in and its loads
* The timer's delays are set by its own poly resistors and gate-oxide capacitors, so it takes no bias.
* READY rises about 3 ns after CKC through kit delay cells and falls with CKC, as the latch's does.
* The two inv_4 load CKC more heavily than the latch's own clock input.
* STEP carries its own 20 fF wire load inside the timer.
* DONE rises on the timer's first STEP after the bench asks for it, as the logic's DONE follows
* its last step, so that no trial is cut between CKC and READY; tracking clears it.
.subckt fixture track track_n done_request rst_n delay0 delay1 ckc ready force step done vdd vdd_timer
xtimer track ready done rst_n delay0 delay1 ckc force step vdd_timer 0 async_timer
xdone step done_request track_n 0 0 vdd vdd done sky130_fd_sc_hd__dfrtp_1
xdelay1 ckc 0 0 vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 late1 0 0 vdd vdd late2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 late2 0 0 vdd vdd late3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 late3 0 0 vdd vdd late4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 late4 0 0 vdd vdd late5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 late5 0 0 vdd vdd late6 sky130_fd_sc_hd__dlygate4sd3_1
xready ckc late6 0 0 vdd vdd ready sky130_fd_sc_hd__and2_1
xclock1 ckc 0 0 vdd vdd clock1 sky130_fd_sc_hd__inv_4
xclock2 ckc 0 0 vdd vdd clock2 sky130_fd_sc_hd__inv_4
xreceiver force 0 0 vdd vdd force_received sky130_fd_sc_hd__buf_1
xstep_receiver step 0 0 vdd vdd step_received sky130_fd_sc_hd__buf_1
* estimated wire loads
cw_ckc ckc 0 20f
cw_ready ready 0 20f
cw_force force 0 20f
.ends

* supplies, the default timer on its own
vsupply vdd 0 {vdd}
vtimer vdd_timer 0 {vdd}

* stimulus through kit cells
* Track until 50 ns, DONE asked for from 300 to 400 ns, track again from 400 to 450 ns.
vtrack track_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0)
vdone done_in 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xtrack_n track_in 0 0 vdd vdd track_n sky130_fd_sc_hd__inv_1
xdone done_in 0 0 vdd vdd done_request sky130_fd_sc_hd__buf_1
xreset high_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_1

* DELAY = 0 to 3
x0 track track_n done_request rst_n low low ckc0 ready0 force0 step0 done0 vdd vdd_timer fixture
x1 track track_n done_request rst_n high low ckc1 ready1 force1 step1 done1 vdd vdd fixture
x2 track track_n done_request rst_n low high ckc2 ready2 force2 step2 done2 vdd vdd fixture
x3 track track_n done_request rst_n high high ckc3 ready3 force3 step3 done3 vdd vdd fixture

* the latest unit line of the routed logic after the step clock, at this corner
.include $ROOT/spice/andante_logic_delays.spice

.csparam half = {vdd/2}
.csparam supply = {vdd}
.csparam latest_unit = {logic_latest_unit}

.control
set num_threads=1
save i(vtimer) v(track) v(done0) v(done1) v(done2) v(done3) v(ckc0) v(ready0) v(force0) v(step0) v(ckc1) v(ready1) v(force1) v(step1) v(ckc2) v(ready2) v(force2) v(step2) v(ckc3) v(ready3) v(force3) v(step3)
tran 0.1n 520n
let failed = 0

* sample edges
let sample = -1
let sample2 = -1
meas tran sample when v(track)=half fall=1
meas tran sample2 when v(track)=half fall=2
if sample < 0 or sample2 < 0
  let failed = failed + 1
end

* sample edge to the first CKC, READY to the next CKC
let first0 = -1
let ready_fall0 = -1
let next0 = -1
meas tran first0 when v(ckc0)=half rise=1
meas tran ready_fall0 when v(ready0)=half fall=1
meas tran next0 when v(ckc0)=half rise=2
let first1 = -1
let ready_fall1 = -1
let next1 = -1
meas tran first1 when v(ckc1)=half rise=1
meas tran ready_fall1 when v(ready1)=half fall=1
meas tran next1 when v(ckc1)=half rise=2
let first2 = -1
let ready_fall2 = -1
let next2 = -1
meas tran first2 when v(ckc2)=half rise=1
meas tran ready_fall2 when v(ready2)=half fall=1
meas tran next2 when v(ckc2)=half rise=2
let first3 = -1
let ready_fall3 = -1
let next3 = -1
meas tran first3 when v(ckc3)=half rise=1
meas tran ready_fall3 when v(ready3)=half fall=1
meas tran next3 when v(ckc3)=half rise=2
if first0 < 0 or ready_fall0 < 0 or next0 < 0 or first1 < 0 or ready_fall1 < 0 or next1 < 0
  let failed = failed + 1
end
if first2 < 0 or ready_fall2 < 0 or next2 < 0 or first3 < 0 or ready_fall3 < 0 or next3 < 0
  let failed = failed + 1
end

* READY to CKC falling, and the first CKC of the second conversion
let ready_rise = -1
let ckc_drop = -1
let rearm = -1
meas tran ready_rise when v(ready0)=half rise=1
meas tran ckc_drop when v(ckc0)=half fall=1
meas tran rearm when v(ckc0)=half rise=1 td=450n
if ready_rise < 0 or ckc_drop < 0 or rearm < 0
  let failed = failed + 1
end

* count CKC edges while each timer's DONE is high, and every FORCE edge
let t = time
let count = length(t)
let ckc_after_done = 0
let force_pulses = 0
foreach k 0 1 2 3
  let done_up = -1
  meas tran done_up when v(done$k)=half rise=1
  if done_up < 0
    let failed = failed + 1
  end
  let quiet = (t gt done_up + 1n) * (t lt 400n)
  let level = v(ckc$k) gt half
  let ckc_after_done = ckc_after_done + mean(level[1,count-1] * (1 - level[0,count-2]) * quiet[1,count-1]) * (count - 1)
end
let level = v(force0) gt half
let force_pulses = force_pulses + mean(level[1,count-1] * (1 - level[0,count-2])) * (count - 1)
let level = v(force1) gt half
let force_pulses = force_pulses + mean(level[1,count-1] * (1 - level[0,count-2])) * (count - 1)
let level = v(force2) gt half
let force_pulses = force_pulses + mean(level[1,count-1] * (1 - level[0,count-2])) * (count - 1)
let level = v(force3) gt half
let force_pulses = force_pulses + mean(level[1,count-1] * (1 - level[0,count-2])) * (count - 1)

* STEP: rises with READY and falls a fixed time later, once READY is low; the shortest
* trials are those of DELAY 0, the shortest code. Its fall against the next CKC (negative
* when it falls before that CKC) and the time from its fall to its next rise, which holds
* the stand-in's decision, give the step clock's low phase.
let step_lag = 0
let step_lead = 1
let step_width = 1
let step_clear = -1
let step_low = 1
foreach k 1 2 3 4
  let up = -1
  let down = -1
  let ready_up = -1
  let ckc_next = -1
  let up_next = -1
  meas tran up when v(step0)=half rise=$k
  meas tran down when v(step0)=half fall=$k
  meas tran ready_up when v(ready0)=half rise=$k
  meas tran ckc_next when v(ckc0)=half rise=1 td=up
  meas tran up_next when v(step0)=half rise=1 td=down
  if up < 0 or down < 0 or ready_up < 0 or ckc_next < 0 or up_next < 0
    let failed = failed + 1
  end
  if down - ckc_next > step_clear
    let step_clear = down - ckc_next
  end
  if up_next - down < step_low
    let step_low = up_next - down
  end
  if up - ready_up > step_lag
    let step_lag = up - ready_up
  end
  if up - ready_up < step_lead
    let step_lead = up - ready_up
  end
  if down - up < step_width
    let step_width = down - up
  end
end
foreach k 1 2 3 4
  let up = -1
  let ready_up = -1
  meas tran up when v(step1)=half rise=$k
  meas tran ready_up when v(ready1)=half rise=$k
  if up < 0 or ready_up < 0
    let failed = failed + 1
  end
  if up - ready_up > step_lag
    let step_lag = up - ready_up
  end
  if up - ready_up < step_lead
    let step_lead = up - ready_up
  end
end

* one STEP edge for each READY edge, in both conversions of every timer, counted up to the
* timer's last STEP fall, so that a READY edge at the end of the run is not counted without
* its STEP
let step_errors = 0
let window = -1
meas tran window when v(step0)=half fall=last
if window < 0
  let failed = failed + 1
end
let counted = t lt window
let level = v(ready0) gt half
let readies = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(step0) gt half
let steps = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let step_errors = step_errors + abs(steps - readies)
let window = -1
meas tran window when v(step1)=half fall=last
if window < 0
  let failed = failed + 1
end
let counted = t lt window
let level = v(ready1) gt half
let readies = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(step1) gt half
let steps = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let step_errors = step_errors + abs(steps - readies)
let window = -1
meas tran window when v(step2)=half fall=last
if window < 0
  let failed = failed + 1
end
let counted = t lt window
let level = v(ready2) gt half
let readies = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(step2) gt half
let steps = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let step_errors = step_errors + abs(steps - readies)
let window = -1
meas tran window when v(step3)=half fall=last
if window < 0
  let failed = failed + 1
end
let counted = t lt window
let level = v(ready3) gt half
let readies = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(step3) gt half
let steps = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let step_errors = step_errors + abs(steps - readies)

* supply of the default timer while tracking, and over four whole trials
let idle = 1
let trial_start = -1
let trial_end = -1
meas tran idle avg i(vtimer) from=10n to=45n
meas tran trial_start when v(ready0)=half fall=1
meas tran trial_end when v(ready0)=half fall=5
if idle > 0 or trial_start < 0 or trial_end < 0
  let failed = failed + 1
end
let charge = 1
meas tran charge integ i(vtimer) from=trial_start to=trial_end
if charge > 0
  let failed = failed + 1
end

* report in ns, uW and pJ
* A conversion at 1 MS/s takes ten trials, so its power is the idle power plus ten trials' energy a microsecond.
* The budget adds ten decisions of 10 ns and ten logic steps to the first delay and nine more,
* each step the latest unit line of the routed logic after the step clock at this corner's
* process and supply (logic_latest_unit), at DELAY 0 and, as a figure only, at DELAY 3.
let first_d0_ns = (first0 - sample) * 1e9
let first_d1_ns = (first1 - sample) * 1e9
let first_d2_ns = (first2 - sample) * 1e9
let first_d3_ns = (first3 - sample) * 1e9
let delay_d0_ns = (next0 - ready_fall0) * 1e9
let delay_d1_ns = (next1 - ready_fall1) * 1e9
let delay_d2_ns = (next2 - ready_fall2) * 1e9
let delay_d3_ns = (next3 - ready_fall3) * 1e9
let ratio_d1 = delay_d1_ns / delay_d0_ns
let ratio_d2 = delay_d2_ns / delay_d0_ns
let ratio_d3 = delay_d3_ns / delay_d0_ns
let ckc_fall_ns = (ckc_drop - ready_rise) * 1e9
let rearm_ns = (rearm - sample2) * 1e9
let idle_uw = -idle * supply * 1e6
let trial_pj = -charge * supply / 4 * 1e12
let conversion_uw = idle_uw + 10 * trial_pj
let latest_unit_ns = latest_unit * 1e9
let budget_ns = first_d0_ns + 9 * delay_d0_ns + 10 * (10 + latest_unit_ns)
let budget_d3_ns = first_d3_ns + 9 * delay_d3_ns + 10 * (10 + latest_unit_ns)
let step_width_ns = step_width * 1e9
let step_lag_ns = step_lag * 1e9
let step_lead_ns = step_lead * 1e9
let step_clear_ns = step_clear * 1e9
let step_low_ns = step_low * 1e9
let measures_failed = failed
print first_d0_ns first_d1_ns first_d2_ns first_d3_ns
print delay_d0_ns delay_d1_ns delay_d2_ns delay_d3_ns ratio_d1 ratio_d2 ratio_d3
print latest_unit_ns budget_ns budget_d3_ns
print ckc_fall_ns rearm_ns ckc_after_done force_pulses
print step_width_ns step_lag_ns step_lead_ns step_clear_ns step_low_ns step_errors
print idle_uw trial_pj conversion_uw measures_failed

* report the simulator's own time
rusage all
.endc

.end
