# Constraints of the SAR logic

# Figures below come from the block benches on the schematic, run with signoff sim
# at the corners of signoff/timer/corners.toml and at the crossings of
# signoff/crossings/corners.toml, each named beside its figure, and from the timer's
# mismatch bench (timer_mismatch, eight timers a deck, two fixed seeds), whose three
# sigma, the larger of the two seeds, is taken off each delay. DELAY 0, the default, is
# the shortest code at every corner (DELAY 1, 2 and 3 are about 4/3, 5/3 and 2 times
# it), so every bound below that rests on a settling delay takes DELAY 0's. The
# shortest timer delays are those of ss_rc_low (ss, 1.62 V, -40 C, low R and C); no
# bound here needs the longest, 59.44 ns (timer_delay, DELAY 3 at ff_rc_high).
# A session with one corner loaded names it in ::timing_corner, and each takes the
# figures of the corners whose transistors and supply its library stands for:
#   slow     ss_n40C_1v60  ss_cold, ss_rc_low, ss_hot (ss at 1.62 V)
#   slow_hv  ss_n40C_1v76  ss_cold_hv (ss at 1.98 V)
#   fast     ff_n40C_1v95  ff_cold, ff_hot, ff_rc_high (ff at 1.98 V)
#   fast_lv  ff_100C_1v65  ff_hot_lv (ff at 1.62 V)
# The flow's own session, with the slow and fast libraries, takes the least
# figure of every corner and crossing.
set session [expr {[info exists ::timing_corner] ? $::timing_corner : "flow"}]
if {$session ni {flow slow slow_hv fast fast_lv}} {
    error "unknown timing corner $session"
}

# Define the step clock
# In the macro the timer's STEP drives READY and FORCE is held low (STEP already
# includes FORCE); the logic also accepts a FORCE pulse, so both ports are sources.
# High: one STEP pulse, which a one-shot ends a fixed time after READY or FORCE falls:
# the least step_width_ns at DELAY 0 (timer_delay) less three sigma (0.18 ns at most):
#   ff_cold 2.92 ns (fast, flow), ff_hot_lv 5.39 (fast_lv), ss_cold_hv 3.76
#   (slow_hv), ss_rc_low 6.64 with mismatch (timer_mismatch, width mean less three
#   sigma; slow; ss_cold 6.81, ss_hot 7.02 without)
# Low: from STEP falling to the next STEP, that is STEP's fall ahead of the next CKC,
# the decision and STEP's lag behind READY: the fastest decision of all, CKC to READY
# at -500 LSB at ff_cold (0.364 ns, comparator bench, its rise_ckc and rise_ready
# lines), plus the least step lead less step clear, mean less three sigma
# (timer_mismatch, its timer_low figures, at ss_rc_low and ff_rc_high; elsewhere
# timer_delay's step_lead_ns less step_clear_ns, less the three sigma taken off the
# first one-shot's there, 0.54 ns at ff_cold and 0.65 ns at the two supply crossings):
#   fast:    ff_cold 17.63 ns (ff_rc_high 25.48)
#   fast_lv: ff_hot_lv 14.81 ns
#   slow_hv: ss_cold_hv 20.52 ns
#   slow:    ss_rc_low 8.68 ns
# The period is the sum, about the shortest trial at each session's corners. The
# flow's own session takes the fast high and the slow low of the first one-shot,
# 9.1 ns; its period, 11.8 ns, stays under every session's.
set step_high [dict get {flow 2.7 fast 2.7 fast_lv 5.1 slow_hv 3.4 slow 6.3} $session]
set step_low [dict get {flow 9.1 fast 18.0 fast_lv 15.1 slow_hv 20.8 slow 9.0} $session]
create_clock -name step -period [expr {$step_high + $step_low}] -waveform [list 0 $step_high] \
    [get_ports {READY FORCE}]
set step_period [get_property [get_clocks step] period]

# Define the scan clock
# 200 MHz, the top shift rate in the project overview (Pins) and the 5 ns bit
# period of the benches' scan stimulus; the chain shifts on the rising edge.
create_clock -name scan -period 5.0 -waveform {0 2.5} [get_ports SCAN_CLK]

# Separate scans from conversions
# A scan runs only between conversions: conversions during it are not valid,
# and SCAN_EN holds every unit line while it runs.
set_clock_groups -asynchronous -group step -group scan

# Propagate clocks after the tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
# The macro receives each input through a buf_1. Each unit line carries about
# 15 fF of wire (the macro's estimate, 100 um of met2) and its unit inverter's
# gates; taps, DONE and DOUT are lighter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Bound DEC against the step
# Setup: DEC settles before READY rises (latch bench, latch_dec_lead_ps, the least
# of three input levels), and STEP rises after READY (timer_delay, step_lead_ns):
# DEC leads the step clock at the ports by their sum.
#   ff_cold:    0.178 + 0.316 = 0.494 ns, the least of all (fast, flow; ff_hot 0.527)
#   ff_hot_lv:  0.264 + 0.466 = 0.730 ns (fast_lv)
#   ss_cold_hv: 0.246 + 0.442 = 0.688 ns (slow_hv)
#   ss_hot:     0.385 + 0.685 = 1.069 ns (slow; ss_cold 1.210, ss_rc_low 1.214)
# Hold: DEC stays until the next decision. The comparator holds it through the
# latch's reset to the next CKC (comparator bench, comparator_errors 0 at every
# corner and crossing: DEC read just before the next CKC is the decision), and
# that CKC comes a settling delay after READY falls, at least 14.25 ns (DELAY 0 at
# ss_rc_low, 15.08 ns less three sigma, 0.83 ns); READY's own pulse covers STEP's lag
# behind READY. The bound stays at 8.8 ns, the shortest delay of the old coding, below
# that.
# A forced step takes the decision held from the last trial.
set dec_lead [dict get {flow 0.49 fast 0.49 fast_lv 0.73 slow_hv 0.68 slow 1.06} $session]
set_input_delay -clock step -max [expr {$step_period - $dec_lead}] [get_ports DEC]
set_input_delay -clock step -min 8.8 [get_ports DEC]

# Bound the unit lines and taps
# At every code the next CKC comes a settling delay after READY falls, and the array
# must settle in what is left after its lines switch; DELAY 0 leaves the least. Each
# corner pairs its own delay, less three sigma of mismatch, with its own settling
# (sampling block benches, dac_settle and ladder_settle, their measuring times moved;
# schematic):
#   ss_cold:   delay_d0_ns 19.97 less 1.19; units and taps within their rows at 10 ns
#   ss_rc_low: delay_d0_ns 15.08 less 0.83; units at 5 ns (unit_error_mv 2.03 of 7.5,
#              group_top_error_lsb 0.058 of 0.25), the ladder tap at 8 ns
#              (settle_error_mv 4.25 of 7.5; 7.21 at 7 ns)
# so the unit lines switch within 8.7 ns of the step (ss_cold, 18.78 - 10) and the
# taps within 6.2 ns (ss_rc_low, 14.25 - 8) at the slow corners. The other sessions
# take the least delay of all with the rows' own 10 ns, 14.25 - 10 = 4.2 ns for both.
set unit_budget [dict get {flow 4.2 fast 4.2 fast_lv 4.2 slow_hv 8.7 slow 8.7} $session]
set tap_budget [dict get {flow 4.2 fast 4.2 fast_lv 4.2 slow_hv 6.2 slow 6.2} $session]
set unit_outputs [get_ports {UNIT_P[*] UNIT_N[*]}]
set tap_outputs [get_ports {TAP_P[*] TAP_N[*]}]
set_output_delay -clock step -max [expr {$step_period - $unit_budget}] $unit_outputs
set_output_delay -clock step -max [expr {$step_period - $tap_budget}] $tap_outputs
set_output_delay -clock step -min 0.0 [concat $unit_outputs $tap_outputs]

# Bound DONE
# DONE stops the timer before its next CKC, a settling delay after READY falls, at
# least 14.25 ns (DELAY 0 at ss_rc_low less three sigma); the bound stays at 8.8 ns,
# the shortest delay of the old coding.
set done_budget 8.8
set_output_delay -clock step -max [expr {$step_period - $done_budget}] [get_ports DONE]
set_output_delay -clock step -min 0.0 [get_ports DONE]

# Bound DOUT
# The MCU reads DOUT once it has synchronised DONE, so DOUT settles within a step.
set_output_delay -clock step -max 0.0 [get_ports {DOUT[*]}]
set_output_delay -clock step -min 0.0 [get_ports {DOUT[*]}]

# Time the scan ports
# SCAN_IN and SCAN_EN move at the falling edge (the benches' scan stimulus).
# The MCU reads SCAN_OUT at the next rising edge, as a further stage of the chain.
set_input_delay -clock scan -clock_fall 0.0 [get_ports {SCAN_IN SCAN_EN}]
set_output_delay -clock scan 0.0 [get_ports SCAN_OUT]

# Bound the asynchronous inputs
# TRACK and RST_N clear the registers at any time. RANGE and TEST change only
# while TRACK holds the sequencer clear. Each must reach every register before
# the first step: the first CKC comes a first delay after the sample edge,
# 15.25 ns at DELAY 0 and ss_rc_low (timer_delay, first_d0_ns), the decision after
# it; the bound stays at 8.9 ns, the first delay of the old coding's DELAY 1. The timer restarts after reset on the same ramp
# (timer_timeout, restart_ns 15.20 at DELAY 0 and ss_rc_low). They get no input
# delay, so no hold or removal check: each is released long after the last step.
set slow_inputs [get_ports {TRACK RST_N RANGE TEST}]
set_max_delay -ignore_clock_latency 8.9 -from $slow_inputs -to [all_registers]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
