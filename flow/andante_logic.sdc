# Constraints of the SAR logic

# Figures below come from the block benches on the schematic, run with
# signoff sim at ff_cold (ff, 1.98 V, -40 C, low R and C), the corner of the
# shortest timer delays, unless a line names another corner.

# Define the step clock
# In the macro the timer's STEP drives READY and FORCE is held low (STEP already
# includes FORCE); the logic also accepts a FORCE pulse, so both ports are sources.
# High: one STEP pulse, from READY to the next CKC, 10.23 ns (timer_delay bench,
# step_width_ns, the shortest of four at DELAY 1; ff_hot 11.18, ss_cold 11.83).
# It spans the settling delay at DELAY 1, 9.94 ns (timer_delay, delay_d1_ns).
# Low: the next decision, CKC to READY, 0.53 ns (comparator bench, ready_plus_ns,
# the fastest it prints: half an LSB after a 10 ns settle).
# The period, 10.7 ns, is the shortest trial: settling delay, READY's own pulse
# and decision.
# At the slow corner the decision takes 1.34 ns of it (comparator bench at
# ss_cold, ready_plus_ns 1.341), which sets the low pulse there. A session with
# one corner loaded names it in ::timing_corner; the flow's own session, with
# both, keeps the fast corner's pulse.
set step_low 0.5
if {[info exists ::timing_corner] && $::timing_corner eq "slow"} {
    set step_low 1.3
}
create_clock -name step -period 10.7 -waveform [list 0 [expr {10.7 - $step_low}]] [get_ports {READY FORCE}]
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
# Setup: DEC settles before READY rises by at least 0.18 ns (latch bench,
# latch_dec_lead_ps 177.9, the least of three input levels), and STEP rises
# 0.20 ns after READY (timer_delay, step_lead_ns 0.2005): DEC leads the step
# clock at the ports by 0.37 ns. At the slow corner the lead is the least of
# ss_cold and ss_hot: latch_dec_lead_ps 384.7 and step_lead_ns 0.456 at
# ss_hot (459.1 and 0.50 at ss_cold), 0.84 ns.
# Hold: DEC stays until the next decision. The comparator holds it through the
# latch's reset to the next CKC (comparator bench, comparator_errors 0 at
# ff_cold and ss_cold: DEC read just before the next CKC is the decision), and
# that CKC comes a settling delay after READY falls, 9.94 ns at DELAY 1
# (timer_delay, delay_d1_ns); READY's own pulse covers STEP's lag behind READY.
# A forced step takes the decision held from the last trial.
set dec_lead 0.37
if {[info exists ::timing_corner] && $::timing_corner eq "slow"} {
    set dec_lead 0.84
}
set_input_delay -clock step -max [expr {$step_period - $dec_lead}] [get_ports DEC]
set_input_delay -clock step -min 9.9 [get_ports DEC]

# Bound the unit lines and taps
# The array needs 10 ns after a line edge to settle (the sampling block's rows
# dac_unit_settling and dac_group_settling), and at the default DELAY 0 the next
# CKC comes at least 19.96 ns after READY falls (timer_delay at ss_cold,
# delay_d0_ns; 20.75 at ff_cold): the lines switch within 9.9 ns of the step.
set line_budget 9.9
set line_outputs [get_ports {UNIT_P[*] UNIT_N[*] TAP_P[*] TAP_N[*]}]
set_output_delay -clock step -max [expr {$step_period - $line_budget}] $line_outputs
set_output_delay -clock step -min 0.0 $line_outputs

# Bound DONE
# DONE stops the timer before its next CKC, a settling delay after READY falls,
# 9.94 ns at DELAY 1 (timer_delay, delay_d1_ns).
set done_budget 9.9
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
# 10.0 ns at DELAY 1 (timer_delay, first_d1_ns 10.007), the decision after it.
# The timer restarts after reset on the same ramp (timer_timeout, restart_ns
# 20.8 at DELAY 0, first_d0_ns 20.9). They get no input delay, so no hold or
# removal check: each is released long after the last step.
set slow_inputs [get_ports {TRACK RST_N RANGE TEST}]
set_max_delay -ignore_clock_latency 10.0 -from $slow_inputs -to [all_registers]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
