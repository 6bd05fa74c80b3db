* async timer: spread of its delays and of the step clock under kit mismatch

* Eight timers at DELAY 0 in one deck, each its own instance so that each draws its own kit
* mismatch (copies made with m would share one draw), each with its own comparator stand-in.
* For each quantity the deck prints the mean over the eight, the sigma, the mean less and plus
* three sigma (_lo3, _hi3) and the least and the largest timer (_min, _max), in ns:
*   timeout       CKC rising to FORCE rising, READY held low
*   delay         the settling delay: READY falling to the next CKC
*   first         the first delay: sample edge to the first CKC
*   lead          STEP's lead after READY: READY rising to STEP rising, least of three decisions
*   clear         STEP's clear after CKC: the next CKC rising to STEP falling, largest of the
*                 three; negative, as STEP falls before that CKC
*   timer_low     the lead less the clear: the timer's part of the step clock's low phase,
*                 which the fastest decision completes
*   width         STEP rising to STEP falling, least of the three decisions
*   forced_width  STEP rising to STEP falling on a forced trial
* The first conversion answers every trial; DONE stops it, and in the second the stand-in's
* answer is held low, so its first trial is forced.
* READY rises about 3 ns after CKC through kit delay cells and falls with CKC, as the latch's does.
* DONE rises on the timer's first STEP after the bench asks for it, as the logic's DONE follows
* its last step, so that no trial is cut between CKC and READY; tracking clears it.
.subckt fixture track track_n done_request rst_n low answer ckc ready force step vdd
xtimer track ready done rst_n low low ckc force step vdd 0 async_timer
xdone step done_request track_n 0 0 vdd vdd done sky130_fd_sc_hd__dfrtp_1
xdelay1 ckc 0 0 vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 late1 0 0 vdd vdd late2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 late2 0 0 vdd vdd late3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 late3 0 0 vdd vdd late4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 late4 0 0 vdd vdd late5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 late5 0 0 vdd vdd late6 sky130_fd_sc_hd__dlygate4sd3_1
xready ckc late6 answer 0 0 vdd vdd ready sky130_fd_sc_hd__and3_1
xclock1 ckc 0 0 vdd vdd clock1 sky130_fd_sc_hd__inv_4
xclock2 ckc 0 0 vdd vdd clock2 sky130_fd_sc_hd__inv_4
xreceiver force 0 0 vdd vdd force_received sky130_fd_sc_hd__buf_1
xstep_receiver step 0 0 vdd vdd step_received sky130_fd_sc_hd__buf_1
* estimated wire loads; STEP carries its own inside the timer
cw_ckc ckc 0 20f
cw_ready ready 0 20f
cw_force force 0 20f
.ends

vsupply vdd 0 {vdd}

* stimulus through kit cells
* Track until 50 ns, DONE asked for from 200 to 250 ns, track again from 230 to 260 ns; the answer
* is held low from 240 ns, while tracking.
vtrack track_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 230n 0 230.1n {vdd} 260n {vdd} 260.1n 0)
vdone done_in 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0)
vanswer answer_in 0 pwl(0 {vdd} 240n {vdd} 240.1n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_8
xtrack_n track_in 0 0 vdd vdd track_n sky130_fd_sc_hd__inv_4
xdone done_in 0 0 vdd vdd done_request sky130_fd_sc_hd__buf_8
xanswer answer_in 0 0 vdd vdd answer sky130_fd_sc_hd__buf_8
xreset high_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_8
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_8

x1 track track_n done_request rst_n low answer ckc1 ready1 force1 step1 vdd fixture
x2 track track_n done_request rst_n low answer ckc2 ready2 force2 step2 vdd fixture
x3 track track_n done_request rst_n low answer ckc3 ready3 force3 step3 vdd fixture
x4 track track_n done_request rst_n low answer ckc4 ready4 force4 step4 vdd fixture
x5 track track_n done_request rst_n low answer ckc5 ready5 force5 step5 vdd fixture
x6 track track_n done_request rst_n low answer ckc6 ready6 force6 step6 vdd fixture
x7 track track_n done_request rst_n low answer ckc7 ready7 force7 step7 vdd fixture
x8 track track_n done_request rst_n low answer ckc8 ready8 force8 step8 vdd fixture

.csparam half = {vdd/2}

.control
set num_threads=1
save v(track) v(ckc1) v(ready1) v(force1) v(step1) v(ckc2) v(ready2) v(force2) v(step2) v(ckc3) v(ready3) v(force3) v(step3) v(ckc4) v(ready4) v(force4) v(step4) v(ckc5) v(ready5) v(force5) v(step5) v(ckc6) v(ready6) v(force6) v(step6) v(ckc7) v(ready7) v(force7) v(step7) v(ckc8) v(ready8) v(force8) v(step8)
tran 0.1n 345n
let failed = 0
let sample = -1
let sample2 = -1
meas tran sample when v(track)=half fall=1
meas tran sample2 when v(track)=half fall=2
if sample < 0 or sample2 < 0
  let failed = failed + 1
end

* each quantity's value at each timer, in s
foreach q timeout delay first lead clear timer_low width forced_width
  let $q = vector(8)
end
* each timer: its first delay and settling delay, then STEP on the first three decisions
foreach k 1 2 3 4 5 6 7 8
  let ckc_first = -1
  let ckc_second = -1
  let ready_down = -1
  meas tran ckc_first when v(ckc$k)=half rise=1
  meas tran ready_down when v(ready$k)=half fall=1
  meas tran ckc_second when v(ckc$k)=half rise=2
  if ckc_first < 0 or ready_down < 0 or ckc_second < 0
    let failed = failed + 1
  end
  let first_k = ckc_first - sample
  let delay_k = ckc_second - ready_down
  let lead_k = 1
  let clear_k = -1
  let width_k = 1
  foreach i 1 2 3
    let up = -1
    let down = -1
    let ready_up = -1
    let ckc_next = -1
    meas tran up when v(step$k)=half rise=$i
    meas tran down when v(step$k)=half fall=$i
    meas tran ready_up when v(ready$k)=half rise=$i
    meas tran ckc_next when v(ckc$k)=half rise=1 td=up
    if up < 0 or down < 0 or ready_up < 0 or ckc_next < 0 or up > 200n
      let failed = failed + 1
    end
    if up - ready_up < lead_k
      let lead_k = up - ready_up
    end
    if down - ckc_next > clear_k
      let clear_k = down - ckc_next
    end
    if down - up < width_k
      let width_k = down - up
    end
  end
  * the first trial of the second conversion, forced
  let ckc_stall = -1
  let force_up = -1
  let forced_up = -1
  let forced_down = -1
  meas tran ckc_stall when v(ckc$k)=half rise=1 td=sample2
  meas tran force_up when v(force$k)=half rise=1
  meas tran forced_up when v(step$k)=half rise=1 td=sample2
  meas tran forced_down when v(step$k)=half fall=1 td=forced_up
  if ckc_stall < 0 or force_up < ckc_stall or forced_up < force_up or forced_down < 0
    let failed = failed + 1
  end
  let timeout[$k - 1] = force_up - ckc_stall
  let delay[$k - 1] = delay_k
  let first[$k - 1] = first_k
  let lead[$k - 1] = lead_k
  let clear[$k - 1] = clear_k
  let timer_low[$k - 1] = lead_k - clear_k
  let width[$k - 1] = width_k
  let forced_width[$k - 1] = forced_down - forced_up
end

* statistics over the timers, in ns: mean, sample sigma, mean less and plus three sigma,
* least and largest
foreach q timeout delay first lead clear timer_low width forced_width
  let mean_s = mean($q)
  let sigma_s = sqrt(mean(($q - mean_s) * ($q - mean_s)) * 8 / (8 - 1))
  let $q{_}mean_ns = mean_s * 1e9
  let $q{_}sigma_ns = sigma_s * 1e9
  let $q{_}lo3_ns = (mean_s - 3 * sigma_s) * 1e9
  let $q{_}hi3_ns = (mean_s + 3 * sigma_s) * 1e9
  let $q{_}min_ns = vecmin($q) * 1e9
  let $q{_}max_ns = vecmax($q) * 1e9
  print $q{_}mean_ns $q{_}sigma_ns $q{_}lo3_ns $q{_}hi3_ns $q{_}min_ns $q{_}max_ns
end
let timers = 8
let measures_failed = failed
print timers measures_failed

* report the simulator's own time
rusage all
.endc

.end
