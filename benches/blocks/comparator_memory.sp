comparator threshold after a full-scale trial, clocked by the timer at DELAY 0

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* the timer at DELAY 0 paces the trials as in the macro: the sample edge starts the first
* CKC one first delay later, READY ends it and raises STEP, and the next CKC rises one
* settling delay after READY falls. Its pins come through kit cells as the macro's do.
vtrack track_in vss pwl(0 {vdd} 2n {vdd} 2.1n 0)
vhigh high_in vss {vdd}
xtrack track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xreset high_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdone vss vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xdelay0 vss vss vss vdd vdd delay0 sky130_fd_sc_hd__buf_1
xdelay1 vss vss vss vdd vdd delay1 sky130_fd_sc_hd__buf_1
xtimer track ready done rst_n delay0 delay1 ckc force step vdd vss async_timer

* the comparator, on the top plates
xcmp inp inn ckc dec ready vbp vdd vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0

* the macro's wire loads of the timing nets, about 150 um each, and of the comparator bias,
* and the logic's receivers
cw_vbp vbp vss 15f
cw_ckc ckc vss 20f
cw_ready ready vss 20f
cw_dec dec vss 20f
cw_force force vss 20f
xrx_step step vss vss vdd vdd step_l sky130_fd_sc_hd__buf_1
xrx_dec dec vss vss vdd vdd dec_l sky130_fd_sc_hd__buf_1

* the logic moves the unit lines after the step clock by its routed delay: the latest unit
* line of the bench's process and supply (spice/andante_logic_delays.spice, from the flow's
* timing), through the co-simulation's receiver. A flop holds the line after STEP falls.
.include $ROOT/spice/andante_logic_delays.spice
astep_rx [ step_l high_in ] [ d_step d_high ] step_receiver
.model step_receiver adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p)
astep_flop d_high d_step null null d_taken null step_flop
.model step_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aline d_taken d_line line_delay
.model line_delay d_buffer(rise_delay={logic_latest_unit} fall_delay={logic_latest_unit} input_load=1e-15)
* the unit line's level, 0 before and 1 after, with a 0.5 ns edge at the bottom plates
aplate [ d_line ] [ moved ] plate_edge
.model plate_edge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.5n t_fall=0.5n)

* step the bottom plates through 100 ohm: to the first trial's level before the sample edge,
* to the second trial's as the line moves; the top plates float, so the differential starts
* at zero and every level is reached by a step. Both levels are rewritten before each run.
vfirst level1 vss pwl(0 0 1 0)
vsecond level2 vss dc 0
bp bottom_p_src vss v = (v(level1) + (v(level2) - v(level1)) * v(moved)) / 2
bn bottom_n_src vss v = -(v(level1) + (v(level2) - v(level1)) * v(moved)) / 2
rdp bottom_p_src bottom_p 100
rdn bottom_n_src bottom_n 100

* couple each top plate through one kit MIM the size of 64 units
xcp bottom_p inp sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xcn bottom_n inn sky130_fd_pr__cap_mim_m3_1 w=41 l=41
vcm cm vss 0.6
rbp cm inp 1g
rbn cm inn 1g

.control
set num_threads=1
save ckc dec ready step moved

* 1 LSB differential; the first level steps at 1 ns, 1 ns before the sample edge
let lsb = 2.34375e-3
let t_step = 1e-9
let t_track = 2e-9
* the first run of each case goes on past the second decision with the timer's first and
* settling delays at their 30 ns limit; the others stop 9 ns after the second CKC, which
* reads a decision near the threshold of up to 7.5 ns (4.9 ns was seen at ss_rc_low)
let t_long = 80e-9
let t_after = 9e-9
* 8 steps over +-0.25 LSB resolve 0.002 LSB, as 10 over +-1 LSB would; a threshold beyond
* that bracket takes 9 more steps over the rest of the side, out to 1 LSB
let steps = 8
let span = 0.25
let steps_wide = 9
let wide = 1
let supply = @vdd[dc]
let half = supply / 2
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
* the first release, the plates' step and the next CKC may move this little between the
* runs of one case
let timing_spread = 20e-12

* first trials: +500, -500, +0.5 and -0.5 LSB
let first = vector(4)
let first[0] = 500
let first[1] = -500
let first[2] = 0.5
let first[3] = -0.5
let threshold = vector(4) * 0
let first_ready_ns = vector(4) * 0
let near_ready_ns = vector(4) * 0
let ckc2_case = vector(4) * 0
let moved_case = vector(4) * 0
let fall1_case = vector(4) * 0
let unread = 0
let read = 0
let unbracketed = 0
let widened_cases = 0
let off_timing = 0
let worst_recovery = 1
let longest_recovery = 0
let worst_settling = 1
let longest_settling = 0
let worst_line = 0
let worst_step_lag = 0

* every vector that outlives a run lives here, before the first run
let p = 0
let t_ramp = t_step + 0.5e-9
let t_stop = 0
let rise_ckc = 0
let fall_ckc = 0
let rise_ready = 0
let fall_ready = 0
let rise_step = 0
let moved_at = 0
let rise2 = 0
let ready2 = 0
let look = 0
let hold_at = 0
let first_held = 0
let at_ready = 0
let held = 0
let want = 0
let kept = 0
let decided = 0
let lo = 0
let hi = 0
let mid = 0
let v_mid = 0
let ones = 0
let zeros = 0
let widened = 0
let k = 0
let k_end = 0

let c = 0
while c < 4
  let p = first[c] * lsb
  let want = 0
  if first[c] > 0
    let want = 1
  end

  * bisect the second trial's threshold; the first run, at 0 LSB, also takes the timing
  let lo = -span
  let hi = span
  let ones = 0
  let zeros = 0
  let widened = 0
  let k = 0
  let k_end = steps
  while k < k_end
    let mid = (lo + hi) / 2
    let v_mid = mid * lsb
    * reset clears the flop's state, which the event-driven part keeps from run to run
    reset
    alter @vfirst[pwl] = [ 0 0 $&t_step 0 $&t_ramp $&p ]
    alter @vsecond[dc] = $&v_mid
    let t_stop = t_long
    if k > 0
      let t_stop = ckc2_case[c] + t_after
    end
    * 50 ps largest step: within 0.002 LSB and 5 ps of a 5 ps, reltol 1e-4 run at ss_cold
    tran 50p $&t_stop

    let rise_ckc = -1e30
    let fall_ckc = -1e30
    let rise_ready = -1e30
    let fall_ready = -1e30
    let rise_step = -1e30
    let moved_at = -1e30
    let rise2 = -1e30
    let ready2 = -1e30
    meas tran rise_ckc when v(ckc)=$&half rise=1 from=$&t_track
    meas tran fall_ckc when v(ckc)=$&half fall=1 from=$&t_track
    meas tran rise_ready when v(ready)=$&half rise=1 from=$&t_track
    meas tran fall_ready when v(ready)=$&half fall=1 from=$&t_track
    meas tran rise_step when v(step)=$&half rise=1 from=$&t_track
    meas tran moved_at when v(moved)=0.5 rise=1 from=$&t_track
    meas tran rise2 when v(ckc)=$&half rise=2 from=$&t_track
    meas tran ready2 when v(ready)=$&half rise=2 from=$&t_track
    let first_held = -1e30
    let at_ready = -1e30
    let held = -1e30
    if rise_ready > -1e29
      let look = rise_ready + 1.5e-9
      meas tran first_held find v(dec) at=$&look
    end
    if ready2 > -1e29
      let look = ready2 + 50p
      let hold_at = ready2 + 1.5e-9
      meas tran at_ready find v(dec) at=$&look
      meas tran held find v(dec) at=$&hold_at
    end
    let kept = 0
    if first_held > half
      let kept = 1
    end
    if rise_ckc < -1e29 or fall_ckc < -1e29 or rise_ready < -1e29 or fall_ready < -1e29
      echo "case $&c, step $&k: the first trial's clock or READY was not found"
      quit 1
    end
    if rise_step < -1e29 or moved_at < -1e29 or rise2 < -1e29 or ready2 < -1e29
      echo "case $&c, step $&k: the step or the second trial was not found"
      quit 1
    end
    if moved_at < rise_step or rise2 < moved_at
      echo "case $&c, step $&k: the plates did not step between STEP and the next CKC"
      quit 1
    end
    if abs(kept - want) > 0.5 or (first_held > low_limit and first_held < high_limit)
      echo "case $&c, step $&k: wrong first decision"
      quit 1
    end

    * the timing of the case, from its first run; the others must follow it
    if k = 0
      let first_ready_ns[c] = (rise_ready - rise_ckc) * 1e9
      let fall1_case[c] = fall_ckc
      let moved_case[c] = moved_at
      let ckc2_case[c] = rise2
      if rise2 - fall_ready < worst_settling
        let worst_settling = rise2 - fall_ready
      end
      if rise2 - fall_ready > longest_settling
        let longest_settling = rise2 - fall_ready
      end
      if moved_at - rise_step > worst_line
        let worst_line = moved_at - rise_step
      end
      if rise_step - rise_ready > worst_step_lag
        let worst_step_lag = rise_step - rise_ready
      end
    end
    if abs(fall_ckc - fall1_case[c]) > timing_spread or abs(moved_at - moved_case[c]) > timing_spread
      let off_timing = off_timing + 1
    end
    if abs(rise2 - ckc2_case[c]) > timing_spread
      let off_timing = off_timing + 1
    end
    if rise2 - moved_at < worst_recovery
      let worst_recovery = rise2 - moved_at
    end
    if rise2 - moved_at > longest_recovery
      let longest_recovery = rise2 - moved_at
    end

    * the second decision, just after READY and held 1.5 ns on
    if at_ready < -1e29 or held < -1e29 or (held > low_limit and held < high_limit)
      let unread = unread + 1
      let k = k_end
    else
      let decided = 0
      if at_ready > half
        let decided = 1
      end
      let kept = 0
      if held > half
        let kept = 1
      end
      if abs(decided - kept) > 0.5
        let unread = unread + 1
        let k = k_end
      end
      if decided = 1
        let hi = mid
        let ones = ones + 1
      else
        let lo = mid
        let zeros = zeros + 1
      end
      if (ready2 - rise2) * 1e9 > near_ready_ns[c]
        let near_ready_ns[c] = (ready2 - rise2) * 1e9
      end
      let read = read + 1
    end
    destroy all
    let k = k + 1

    * a threshold beyond the first bracket: bisect the rest of its side
    if k = k_end and widened = 0 and unread = 0 and (ones = 0 or zeros = 0)
      let widened = 1
      let widened_cases = widened_cases + 1
      if ones = 0
        let lo = span
        let hi = wide
      else
        let lo = -wide
        let hi = -span
      end
      let k_end = k_end + steps_wide
    end
  end
  if ones = 0 or zeros = 0
    let unbracketed = unbracketed + 1
  end
  let threshold[c] = (lo + hi) / 2
  let c = c + 1
end

if unread > 0 or read < 4 * steps
  echo "a bisection step's decision was not read"
  quit 1
end
if unbracketed > 0
  echo "a threshold lies beyond 1 LSB"
  quit 1
end
if off_timing > 0
  echo "a run's first release, plate step or next CKC moved from the first run of its case"
  quit 1
end

let memory_shift_plus_lsb = threshold[0] - threshold[2]
let memory_shift_minus_lsb = threshold[1] - threshold[3]
let comparator_memory_lsb = abs(memory_shift_plus_lsb)
if abs(memory_shift_minus_lsb) > comparator_memory_lsb
  let comparator_memory_lsb = abs(memory_shift_minus_lsb)
end
let threshold_after_plus500_lsb = threshold[0]
let threshold_after_minus500_lsb = threshold[1]
let threshold_after_plus_half_lsb = threshold[2]
let threshold_after_minus_half_lsb = threshold[3]
* decision times: the full-scale first trials, DEC changing (+500) and holding (-500), the
* faster of them, and the slowest second decision near its threshold
let fullscale_plus_ready_ns = first_ready_ns[0]
let fullscale_minus_ready_ns = first_ready_ns[1]
let fastest_ready_ns = first_ready_ns[0]
if first_ready_ns[1] < fastest_ready_ns
  let fastest_ready_ns = first_ready_ns[1]
end
let near_threshold_ready_ns = near_ready_ns[0]
let c = 1
while c < 4
  if near_ready_ns[c] > near_threshold_ready_ns
    let near_threshold_ready_ns = near_ready_ns[c]
  end
  let c = c + 1
end
* the time the preamplifier has: the plates' step (midpoint of its edge) to the next CKC,
* shortest and longest over every run; the timer's settling delay, READY falling to the
* next CKC; READY to STEP; and STEP to the plates' step, the logic's line delay
let recovery_ns = worst_recovery * 1e9
let recovery_longest_ns = longest_recovery * 1e9
let settling_ns = worst_settling * 1e9
let settling_longest_ns = longest_settling * 1e9
let step_lag_ns = worst_step_lag * 1e9
let line_ns = worst_line * 1e9
print threshold_after_plus500_lsb threshold_after_minus500_lsb
print threshold_after_plus_half_lsb threshold_after_minus_half_lsb
print memory_shift_plus_lsb memory_shift_minus_lsb comparator_memory_lsb
print fullscale_plus_ready_ns fullscale_minus_ready_ns fastest_ready_ns
print near_threshold_ready_ns widened_cases
print recovery_ns recovery_longest_ns settling_ns settling_longest_ns step_lag_ns line_ns

* report the simulator's own time
rusage all
.endc
.end
