* async timer clocking the comparator: the step clock over many trials of the real comparator

* The timer at DELAY 0, the shortest code, clocks the comparator on its bias, with the macro's
* wire loads and the logic's receivers, as in the comparator's memory bench. Its delay bench
* uses a stand-in whose READY comes about 3 ns after CKC; here READY comes when the
* comparator decides, under 1 ns after CKC for a large input at the fast corners, so the
* step clock's latch sees the comparator's own edges in every trial.
* The simulator settings are the block benches' own (largest step 0.1 ns, the print step),
* fine enough for the gate delays. With gear, trtol 2 and a 1 ns largest step, the macro
* benches' settings before xtrtol 1, the solver could turn a latch that is holding its state
* within one step, where a large edge elsewhere came in the same step; this deck run so showed
* it on the timer's CKC latch and, before the step clock drove its latch reset between steps,
* on that latch too (failure note on the step clock's clear, three cuts that failed).

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* tracking until 2 ns, then one conversion that never ends: DONE stays low, so the timer
* runs trial after trial until the run stops
vtrack track_in vss pwl(0 {vdd} 2n {vdd} 2.1n 0)
vhigh high_in vss {vdd}
xtrack track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xreset high_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdone vss vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xdelay0 vss vss vss vdd vdd delay0 sky130_fd_sc_hd__buf_1
xdelay1 vss vss vss vdd vdd delay1 sky130_fd_sc_hd__buf_1
xtimer track ready done rst_n delay0 delay1 ckc force step vdd vss async_timer

* the comparator on a differential input of 20 mV peak at 1.7 MHz around 0.6 V, so the trials
* see large and small inputs of both signs; from 0.6 to 0.8 us the input is exactly zero, a
* tie that the timeout may have to force
xcmp inp inn ckc dec ready vbp vdd vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0
vwave wave vss sin(0 20m 1.7meg)
venv envelope vss pwl(0 1 600n 1 600.1n 0 800n 0 800.1n 1)
binp inp vss v = 0.6 + v(wave) * v(envelope) / 2
binn inn vss v = 0.6 - v(wave) * v(envelope) / 2

* the macro's wire loads of the timing nets, about 150 um each, and of the comparator bias,
* and the logic's receivers
cw_vbp vbp vss 15f
cw_ckc ckc vss 20f
cw_ready ready vss 20f
cw_dec dec vss 20f
cw_force force vss 20f
xrx_step step vss vss vdd vdd step_l sky130_fd_sc_hd__buf_1
xrx_dec dec vss vss vdd vdd dec_l sky130_fd_sc_hd__buf_1

* the set of the step clock as the timer sees it, READY or FORCE, for the measures only
bset set vss v = max(v(ready), v(force))

.csparam half = {vdd/2}

.control
set num_threads=1
save ckc ready force step set dec
tran 0.1n 1.2u
let failed = 0

* rising edges of STEP and of the set, counted up to STEP's last fall, so that a set at the
* end of the run is not counted without its STEP
let t = time
let count = length(t)
let window = -1
meas tran window when v(step)=half fall=last
if window < 0
  let failed = failed + 1
end
let counted = t lt window
let level = v(step) gt half
let steps = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(set) gt half
let sets = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let level = v(force) gt half
let forced = mean(level[1,count-1] * (1 - level[0,count-2]) * counted[1,count-1]) * (count - 1)
let step_errors = abs(steps - sets)

* each STEP against its own set: the least lead, negative where STEP rose before READY or
* FORCE, and the largest lag
let step_lead = 1
let step_lag = 0
let k = 1
while k le steps
  let up = -1
  let set_up = -1
  meas tran up when v(step)=half rise=$&k
  meas tran set_up when v(set)=half rise=$&k
  if up < 0 or set_up < 0
    let failed = failed + 1
  end
  if up - set_up < step_lead
    let step_lead = up - set_up
  end
  if up - set_up > step_lag
    let step_lag = up - set_up
  end
  let k = k + 1
end
if steps < 30
  let failed = failed + 1
end

let trials = steps
let step_lead_ns = step_lead * 1e9
let step_lag_ns = step_lag * 1e9
let measures_failed = failed
print trials forced step_errors step_lead_ns step_lag_ns measures_failed

* report the simulator's own time
rusage all
.endc

.end
