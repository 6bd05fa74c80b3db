# Constraints of the SAR logic

# Figures below come from the block benches on the schematic, run with signoff sim
# at the corners of signoff/timer/corners.toml and at the crossings of
# signoff/crossings/corners.toml, each named beside its figure. The shortest timer
# delays are those of ss_rc_low (ss, 1.62 V, -40 C, low R and C); no bound here
# needs the longest, 59.26 ns (timer_delay, delay_d2_ns at ff_rc_high).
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
# High: one STEP pulse, from READY to the next CKC, 9.09 ns at ss_rc_low
# (timer_delay, step_width_ns, the shortest of four at DELAY 1; ff_cold 10.08).
# Low: from the next CKC to STEP rising, the decision and STEP's lag behind READY
# less STEP's fall behind CKC: the fastest decision, CKC to READY at -500 LSB
# (comparator bench, its rise_ckc and rise_ready lines), plus the least
# step_lead_ns, less the largest step_clear_ns (timer_delay).
#   ff_cold:    0.364 + 0.316 - 0.047 = 0.633 ns, the least of all (fast, flow;
#               ff_hot 0.690, ff_rc_high 0.692)
#   ff_hot_lv:  0.561 + 0.466 - 0.091 = 0.936 ns (fast_lv)
#   ss_cold_hv: 0.467 + 0.442 - 0.086 = 0.823 ns (slow_hv)
#   ss_hot:     0.755 + 0.685 - 0.165 = 1.275 ns (slow; ss_cold 1.371, ss_rc_low 1.378)
# The period, 10.4 ns, is the shortest trial, high and low at one corner:
# 9.09 + 1.38 ns at ss_rc_low (ff_cold 10.08 + 0.63 = 10.71).
set step_low [dict get {flow 0.63 fast 0.63 fast_lv 0.93 slow_hv 0.82 slow 1.27} $session]
create_clock -name step -period 10.4 -waveform [list 0 [expr {10.4 - $step_low}]] [get_ports {READY FORCE}]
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
# that CKC comes a settling delay after READY falls, 8.83 ns at DELAY 1 and
# ss_rc_low (timer_delay, delay_d1_ns 8.825; ff_cold 9.92); READY's own pulse
# covers STEP's lag behind READY.
# A forced step takes the decision held from the last trial.
set dec_lead [dict get {flow 0.49 fast 0.49 fast_lv 0.73 slow_hv 0.68 slow 1.06} $session]
set_input_delay -clock step -max [expr {$step_period - $dec_lead}] [get_ports DEC]
set_input_delay -clock step -min 8.8 [get_ports DEC]

# Bound the unit lines and taps
# At the default DELAY 0 the next CKC comes a settling delay after READY falls, and
# the array must settle in what is left after its lines switch. Each corner pairs
# its own delay with its own settling (sampling block benches, dac_settle and
# ladder_settle, their measuring times moved; schematic):
#   ss_cold:   delay_d0_ns 19.93; units and taps within their rows at 10 ns
#   ss_rc_low: delay_d0_ns 15.10; units at 5 ns (unit_error_mv 2.03 of 7.5,
#              group_top_error_lsb 0.058 of 0.25), the ladder tap at 8 ns
#              (settle_error_mv 4.25 of 7.5; 7.21 at 7 ns)
# so the unit lines switch within 9.9 ns of the step (ss_cold) and the taps within
# 7.0 ns (ss_rc_low) at the slow corners. The other sessions take the least delay
# of all with the rows' own 10 ns, 15.10 - 10 = 5.0 ns for both.
set unit_budget [dict get {flow 5.0 fast 5.0 fast_lv 5.0 slow_hv 9.9 slow 9.9} $session]
set tap_budget [dict get {flow 5.0 fast 5.0 fast_lv 5.0 slow_hv 7.0 slow 7.0} $session]
set unit_outputs [get_ports {UNIT_P[*] UNIT_N[*]}]
set tap_outputs [get_ports {TAP_P[*] TAP_N[*]}]
set_output_delay -clock step -max [expr {$step_period - $unit_budget}] $unit_outputs
set_output_delay -clock step -max [expr {$step_period - $tap_budget}] $tap_outputs
set_output_delay -clock step -min 0.0 [concat $unit_outputs $tap_outputs]

# Bound DONE
# DONE stops the timer before its next CKC, a settling delay after READY falls,
# 8.83 ns at DELAY 1 and ss_rc_low (timer_delay, delay_d1_ns 8.825).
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
# 8.94 ns at DELAY 1 and ss_rc_low (timer_delay, first_d1_ns 8.943), the
# decision after it. The timer restarts after reset on the same ramp
# (timer_timeout, restart_ns 15.20 at DELAY 0 and ss_rc_low). They get no input
# delay, so no hold or removal check: each is released long after the last step.
set slow_inputs [get_ports {TRACK RST_N RANGE TEST}]
set_max_delay -ignore_clock_latency 8.9 -from $slow_inputs -to [all_registers]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
