* async timer: timeout with READY held low

* supply; the timer's delays come from its own resistors and capacitors
vsupply vdd 0 {vdd}

* stimulus through kit cells
* Track until 50 ns, then a conversion whose comparator never answers; RST_N low from 330 to 400 ns.
vtrack track_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vreset reset_in 0 pwl(0 {vdd} 330n {vdd} 330.1n 0 400n 0 400.1n {vdd})
vlow low_in 0 0
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xreset reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xlow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
xready low_in 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
xdone low_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_1

* timer at the default delay
xtimer track ready done rst_n low low ckc force step vdd 0 async_timer

* latch clock stand-in and the receivers of FORCE and STEP, with estimated wire loads (STEP's is inside the timer)
xclock1 ckc 0 0 vdd vdd clock1 sky130_fd_sc_hd__inv_4
xclock2 ckc 0 0 vdd vdd clock2 sky130_fd_sc_hd__inv_4
xreceiver force 0 0 vdd vdd force_received sky130_fd_sc_hd__buf_1
xstep_receiver step 0 0 vdd vdd step_received sky130_fd_sc_hd__buf_1
cw_ckc ckc 0 20f
cw_force force 0 20f
cw_ready ready 0 20f

.csparam half = {vdd/2}

.control
set num_threads=1
save v(ckc) v(force) v(step) v(rst_n)
tran 0.1n 460n
let failed = 0

* first stalled trial
let ckc_up = -1
let force_up = -1
let force_down = -1
let ckc_down = -1
let ckc_again = -1
meas tran ckc_up when v(ckc)=half rise=1
meas tran force_up when v(force)=half rise=1
meas tran force_down when v(force)=half fall=1
meas tran ckc_down when v(ckc)=half fall=1
meas tran ckc_again when v(ckc)=half rise=2
if ckc_up < 0 or force_up < 0 or force_down < 0 or ckc_down < 0 or ckc_again < 0
  let failed = failed + 1
end

* STEP of the first stalled trial: rises with FORCE and falls a fixed time later, once FORCE is low
let step_up = -1
let step_down = -1
meas tran step_up when v(step)=half rise=1
meas tran step_down when v(step)=half fall=1 td=step_up
if step_up < 0 or step_down < 0
  let failed = failed + 1
end

* restart after reset
let released = -1
let restart = -1
meas tran released when v(rst_n)=half rise=1
meas tran restart when v(ckc)=half rise=1 td=released
if released < 0 or restart < 0
  let failed = failed + 1
end

* count trials that ended before the reset, and FORCE pulses; none of either during the reset
let t = time
let count = length(t)
let before = t lt 330n
let during = (t gt 332n) * (t lt 400n)
let level = v(ckc) gt half
let ckc_falls = level[0,count-2] * (1 - level[1,count-1])
let ckc_rises = level[1,count-1] * (1 - level[0,count-2])
let trials = mean(ckc_falls * before[1,count-1]) * (count - 1)
let ckc_in_reset = mean(ckc_rises * during[1,count-1]) * (count - 1)
let level = v(force) gt half
let force_rises = level[1,count-1] * (1 - level[0,count-2])
let forces = mean(force_rises * before[1,count-1]) * (count - 1)
let force_in_reset = mean(force_rises * during[1,count-1]) * (count - 1)
let level = v(step) gt half
let step_rises = level[1,count-1] * (1 - level[0,count-2])
let steps = mean(step_rises * before[1,count-1]) * (count - 1)
let step_in_reset = mean(step_rises * during[1,count-1]) * (count - 1)
if trials < 1
  let failed = failed + 1
  let trials = 1
end

* report in ns
let timeout_ns = (force_up - ckc_up) * 1e9
let force_width_ns = (force_down - force_up) * 1e9
let ckc_drop_ns = (ckc_down - force_up) * 1e9
let force_to_ckc_ns = (ckc_again - force_down) * 1e9
let restart_ns = (restart - released) * 1e9
let forces_per_trial = forces / trials
let steps_per_trial = steps / trials
let step_lag_ns = (step_up - force_up) * 1e9
let step_width_ns = (step_down - step_up) * 1e9
let measures_failed = failed
print timeout_ns force_width_ns ckc_drop_ns force_to_ckc_ns restart_ns
print step_lag_ns step_width_ns steps_per_trial step_in_reset
print trials forces forces_per_trial ckc_in_reset force_in_reset measures_failed

* report the simulator's own time
rusage all
.endc

.end
