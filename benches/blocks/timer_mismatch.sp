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

* sums, sums of squares and extremes over the timers
let timeout_sum = 0
let timeout_squares = 0
let timeout_min = 1
let timeout_max = -1
let delay_sum = 0
let delay_squares = 0
let delay_min = 1
let delay_max = -1
let first_sum = 0
let first_squares = 0
let first_min = 1
let first_max = -1
let lead_sum = 0
let lead_squares = 0
let lead_min = 1
let lead_max = -1
let clear_sum = 0
let clear_squares = 0
let clear_min = 1
let clear_max = -1
let timer_low_sum = 0
let timer_low_squares = 0
let timer_low_min = 1
let timer_low_max = -1
let width_sum = 0
let width_squares = 0
let width_min = 1
let width_max = -1
let forced_width_sum = 0
let forced_width_squares = 0
let forced_width_min = 1
let forced_width_max = -1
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
  let first = ckc_first - sample
  let delay = ckc_second - ready_down
  let lead = 1
  let clear = -1
  let width = 1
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
    if up - ready_up < lead
      let lead = up - ready_up
    end
    if down - ckc_next > clear
      let clear = down - ckc_next
    end
    if down - up < width
      let width = down - up
    end
  end
  let timer_low = lead - clear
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
  let timeout = force_up - ckc_stall
  let forced_width = forced_down - forced_up
  let timeout_sum = timeout_sum + timeout
  let timeout_squares = timeout_squares + timeout * timeout
  if timeout < timeout_min
    let timeout_min = timeout
  end
  if timeout > timeout_max
    let timeout_max = timeout
  end
  let delay_sum = delay_sum + delay
  let delay_squares = delay_squares + delay * delay
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  let first_sum = first_sum + first
  let first_squares = first_squares + first * first
  if first < first_min
    let first_min = first
  end
  if first > first_max
    let first_max = first
  end
  let lead_sum = lead_sum + lead
  let lead_squares = lead_squares + lead * lead
  if lead < lead_min
    let lead_min = lead
  end
  if lead > lead_max
    let lead_max = lead
  end
  let clear_sum = clear_sum + clear
  let clear_squares = clear_squares + clear * clear
  if clear < clear_min
    let clear_min = clear
  end
  if clear > clear_max
    let clear_max = clear
  end
  let timer_low_sum = timer_low_sum + timer_low
  let timer_low_squares = timer_low_squares + timer_low * timer_low
  if timer_low < timer_low_min
    let timer_low_min = timer_low
  end
  if timer_low > timer_low_max
    let timer_low_max = timer_low
  end
  let width_sum = width_sum + width
  let width_squares = width_squares + width * width
  if width < width_min
    let width_min = width
  end
  if width > width_max
    let width_max = width
  end
  let forced_width_sum = forced_width_sum + forced_width
  let forced_width_squares = forced_width_squares + forced_width * forced_width
  if forced_width < forced_width_min
    let forced_width_min = forced_width
  end
  if forced_width > forced_width_max
    let forced_width_max = forced_width
  end
end

* statistics over the timers, in ns
let timeout_mean = timeout_sum / 8
let timeout_sigma = sqrt(abs(timeout_squares / 8 - timeout_mean * timeout_mean) * 8 / (8 - 1))
let timeout_mean_ns = timeout_mean * 1e9
let timeout_sigma_ns = timeout_sigma * 1e9
let timeout_lo3_ns = (timeout_mean - 3 * timeout_sigma) * 1e9
let timeout_hi3_ns = (timeout_mean + 3 * timeout_sigma) * 1e9
let timeout_min_ns = timeout_min * 1e9
let timeout_max_ns = timeout_max * 1e9
print timeout_mean_ns timeout_sigma_ns timeout_lo3_ns timeout_hi3_ns timeout_min_ns timeout_max_ns
let delay_mean = delay_sum / 8
let delay_sigma = sqrt(abs(delay_squares / 8 - delay_mean * delay_mean) * 8 / (8 - 1))
let delay_mean_ns = delay_mean * 1e9
let delay_sigma_ns = delay_sigma * 1e9
let delay_lo3_ns = (delay_mean - 3 * delay_sigma) * 1e9
let delay_hi3_ns = (delay_mean + 3 * delay_sigma) * 1e9
let delay_min_ns = delay_min * 1e9
let delay_max_ns = delay_max * 1e9
print delay_mean_ns delay_sigma_ns delay_lo3_ns delay_hi3_ns delay_min_ns delay_max_ns
let first_mean = first_sum / 8
let first_sigma = sqrt(abs(first_squares / 8 - first_mean * first_mean) * 8 / (8 - 1))
let first_mean_ns = first_mean * 1e9
let first_sigma_ns = first_sigma * 1e9
let first_lo3_ns = (first_mean - 3 * first_sigma) * 1e9
let first_hi3_ns = (first_mean + 3 * first_sigma) * 1e9
let first_min_ns = first_min * 1e9
let first_max_ns = first_max * 1e9
print first_mean_ns first_sigma_ns first_lo3_ns first_hi3_ns first_min_ns first_max_ns
let lead_mean = lead_sum / 8
let lead_sigma = sqrt(abs(lead_squares / 8 - lead_mean * lead_mean) * 8 / (8 - 1))
let lead_mean_ns = lead_mean * 1e9
let lead_sigma_ns = lead_sigma * 1e9
let lead_lo3_ns = (lead_mean - 3 * lead_sigma) * 1e9
let lead_hi3_ns = (lead_mean + 3 * lead_sigma) * 1e9
let lead_min_ns = lead_min * 1e9
let lead_max_ns = lead_max * 1e9
print lead_mean_ns lead_sigma_ns lead_lo3_ns lead_hi3_ns lead_min_ns lead_max_ns
let clear_mean = clear_sum / 8
let clear_sigma = sqrt(abs(clear_squares / 8 - clear_mean * clear_mean) * 8 / (8 - 1))
let clear_mean_ns = clear_mean * 1e9
let clear_sigma_ns = clear_sigma * 1e9
let clear_lo3_ns = (clear_mean - 3 * clear_sigma) * 1e9
let clear_hi3_ns = (clear_mean + 3 * clear_sigma) * 1e9
let clear_min_ns = clear_min * 1e9
let clear_max_ns = clear_max * 1e9
print clear_mean_ns clear_sigma_ns clear_lo3_ns clear_hi3_ns clear_min_ns clear_max_ns
let timer_low_mean = timer_low_sum / 8
let timer_low_sigma = sqrt(abs(timer_low_squares / 8 - timer_low_mean * timer_low_mean) * 8 / (8 - 1))
let timer_low_mean_ns = timer_low_mean * 1e9
let timer_low_sigma_ns = timer_low_sigma * 1e9
let timer_low_lo3_ns = (timer_low_mean - 3 * timer_low_sigma) * 1e9
let timer_low_hi3_ns = (timer_low_mean + 3 * timer_low_sigma) * 1e9
let timer_low_min_ns = timer_low_min * 1e9
let timer_low_max_ns = timer_low_max * 1e9
print timer_low_mean_ns timer_low_sigma_ns timer_low_lo3_ns timer_low_hi3_ns timer_low_min_ns timer_low_max_ns
let width_mean = width_sum / 8
let width_sigma = sqrt(abs(width_squares / 8 - width_mean * width_mean) * 8 / (8 - 1))
let width_mean_ns = width_mean * 1e9
let width_sigma_ns = width_sigma * 1e9
let width_lo3_ns = (width_mean - 3 * width_sigma) * 1e9
let width_hi3_ns = (width_mean + 3 * width_sigma) * 1e9
let width_min_ns = width_min * 1e9
let width_max_ns = width_max * 1e9
print width_mean_ns width_sigma_ns width_lo3_ns width_hi3_ns width_min_ns width_max_ns
let forced_width_mean = forced_width_sum / 8
let forced_width_sigma = sqrt(abs(forced_width_squares / 8 - forced_width_mean * forced_width_mean) * 8 / (8 - 1))
let forced_width_mean_ns = forced_width_mean * 1e9
let forced_width_sigma_ns = forced_width_sigma * 1e9
let forced_width_lo3_ns = (forced_width_mean - 3 * forced_width_sigma) * 1e9
let forced_width_hi3_ns = (forced_width_mean + 3 * forced_width_sigma) * 1e9
let forced_width_min_ns = forced_width_min * 1e9
let forced_width_max_ns = forced_width_max * 1e9
print forced_width_mean_ns forced_width_sigma_ns forced_width_lo3_ns forced_width_hi3_ns forced_width_min_ns forced_width_max_ns
let timers = 8
let measures_failed = failed
print timers measures_failed

* report the simulator's own time
rusage all
.endc

.end
