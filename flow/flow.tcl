#!/usr/bin/env tclsh
# OpenROAD flow of the SAR logic

# Runs rtl/andante_logic.sv through the stock OpenROAD-flow-scripts flow in $FLOW_HOME
# (sky130hd) with flow/andante_logic.mk and flow/andante_logic.sdc, then times the
# routed layout with OpenSTA one corner at a time, writes the outputs' delays for the
# benches (flow/line_delays.tcl), and prints drc_violations, setup_slack_ns, hold_slack_ns
# and line_delay_mismatches. The flow's files go to $SIGNOFF_DIR when set,
# else to build/flow.

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
set started [clock milliseconds]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

proc elapsed {} {
    global started
    return [format "%.1f min" [expr {([clock milliseconds] - $started) / 60000.0}]]
}

# Find the stock flow and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set flow_home $::env(FLOW_HOME)
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# Choose the work folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
set ::env(TMPDIR) /tmp

# Clear the last run's stages
# The stock flow skips a stage whose result is newer than its inputs.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set results [file join $work results sky130hd andante_logic base]
set reports [file join $work reports sky130hd andante_logic base]
set log [file join $work flow.log]

# Run the stock flow on four threads
# The routed database came out the same byte for byte on two threads and on four.
puts "flow: stock flow in $flow_home, work folder $work, log $log"
flush stdout
set command [list make -C $flow_home DESIGN_CONFIG=[file join $flow andante_logic.mk] \
    WORK_HOME=$work NUM_CORES=4 finish]
set channel [open [list | {*}$command 2>@1] r]
set output [open $log w]
while {[gets $channel line] >= 0} {
    puts $output $line
    if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
        puts "flow: [elapsed], stage $stage ($script)"
        flush stdout
    }
}
close $output
if {[catch {close $channel} message]} {
    fail "the stock flow failed ($message); see $log"
}
puts "flow: [elapsed], stock flow done"

# Count routing violations
# The detailed router writes every violation left after its last iteration, one
# 'violation type' entry each; an empty report means none.
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no detailed-route report $drc_report"
}
set handle [open $drc_report]
set drc_violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "no [file join $results $name]"
    }
}

# Time the routed layout one corner at a time
# flow/timing.tcl reads the final database, its extracted parasitics, one corner's
# Liberty and the project's SDC with its 5% derate.
# Besides the slow and fast corners, the ss library at 1.76 V and the ff library at 1.65 V stand
# for the crossings of each process with the other end of the supply, whose step clock and DEC
# figures the SDC gives them.
set corners [dict create \
    slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    slow_hv [file join $liberty sky130_fd_sc_hd__ss_n40C_1v76.lib] \
    fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib] \
    fast_lv [file join $liberty sky130_fd_sc_hd__ff_100C_1v65.lib]]
set setup {}
set hold {}
set pulse {}
dict for {corner library} $corners {
    set ::env(TIMING_CORNER) $corner
    set ::env(TIMING_LIBERTY) $library
    set ::env(TIMING_ODB) [file join $results 6_final.odb]
    set ::env(TIMING_SPEF) [file join $results 6_final.spef]
    set ::env(TIMING_SDC) [file join $flow andante_logic.sdc]
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -threads 4 -no_init -no_splash -exit [file join $flow timing.tcl] > $timing_log 2>@1} message]} {
        fail "timing at the $corner corner failed ($message); see $timing_log"
    }
    set handle [open $timing_log]
    set text [read $handle]
    close $handle
    set found [regexp -line {^timing: (\S+) setup (\S+) hold (\S+) pulse (\S+)$} $text -> read_corner setup_ns hold_ns pulse_ns]
    if {!$found || $read_corner ne $corner} {
        fail "no slack line in $timing_log"
    }
    foreach value [list $setup_ns $hold_ns $pulse_ns] {
        if {![string is double -strict $value]} {
            fail "unreadable slack '$value' in $timing_log"
        }
    }
    puts "flow: $corner corner, worst setup slack $setup_ns ns, hold $hold_ns ns, pulse width $pulse_ns ns"
    lappend setup $setup_ns
    lappend hold $hold_ns
    lappend pulse $pulse_ns
}
puts "flow: [elapsed], timed"

# Write the outputs' delays again and compare them with the benches' copy
# flow/line_delays.tcl times every output at the libraries of the benches' corners; the
# macro benches delay the co-simulated logic's outputs by spice/andante_logic_delays.spice,
# which `make line-delays` writes from build/flow. Each line that differs is counted.
set fresh [file join $work andante_logic_delays.spice]
set committed [file join $root spice andante_logic_delays.spice]
set ::env(LINE_DELAYS_ODB) [file join $results 6_final.odb]
set ::env(LINE_DELAYS_SPEF) [file join $results 6_final.spef]
set ::env(LINE_DELAYS_SDC) [file join $flow andante_logic.sdc]
set ::env(LINE_DELAYS_OUT) $fresh
set delays_log [file join $work line_delays.log]
if {[catch {exec openroad -threads 4 -no_init -no_splash -exit [file join $flow line_delays.tcl] > $delays_log 2>@1} message]} {
    fail "the outputs' delays failed ($message); see $delays_log"
}
foreach path [list $fresh $committed] {
    if {![file exists $path]} {
        fail "no $path"
    }
}
set handle [open $fresh]
set fresh_lines [split [read $handle] "\n"]
close $handle
set handle [open $committed]
set committed_lines [split [read $handle] "\n"]
close $handle
# foreach pads the shorter list with empty lines, so a line that one file lacks counts too
set mismatches 0
foreach a $fresh_lines b $committed_lines {
    if {$a ne $b} {
        incr mismatches
    }
}
puts "flow: [elapsed], outputs' delays written to $fresh, $mismatches lines differ from $committed"

# Print the figures
puts "drc_violations = $drc_violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "line_delay_mismatches = $mismatches"

# Fail on a clock pulse too short for its registers
# No row reads the pulse-width check that the SDC sets, so it stops the script here.
if {[tcl::mathfunc::min {*}$pulse] < 0} {
    fail "a clock pulse is shorter than its registers need"
}
