# Timing of the routed SAR logic at one corner

# Run by flow/flow.tcl in openroad: TIMING_ODB, TIMING_SPEF, TIMING_LIBERTY,
# TIMING_SDC and TIMING_CORNER name the inputs. Prints one line
# "timing: CORNER setup NS hold NS pulse NS" with the worst slacks.

foreach name {TIMING_ODB TIMING_SPEF TIMING_LIBERTY TIMING_SDC TIMING_CORNER} {
    if {![info exists ::env($name)]} {
        puts "timing: $name is not set"
        exit 1
    }
}

# Load one corner
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_spef $::env(TIMING_SPEF)

# Read the SDC with the tree built, for this corner
set ::clock_tree_built 1
set ::timing_corner $::env(TIMING_CORNER)
read_sdc $::env(TIMING_SDC)

# Derate cells and nets by 5%
# The SDC sets the same; setting it here keeps the figures derated whatever it says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and the checks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -min_pulse_width -digits 3
check_setup -verbose

# Read the worst slacks in ns
# A slack with no constrained path is infinite, which flow/flow.tcl cannot read as a number.
proc worst {side} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-3} {
        return none
    }
    return [format %.4f [sta::time_sta_ui $slack]]
}

# Find the least pulse-width slack
# The report's rows end in the slack, worst first.
proc pulse_slack {} {
    set file [file join $::env(TMPDIR) timing_pulse_[pid].txt]
    report_check_types -min_pulse_width -digits 4 > $file
    set handle [open $file]
    set text [read $handle]
    close $handle
    file delete $file
    if {![regexp -line {^\S+ \((?:high|low)\)\s+\S+\s+\S+\s+(-?[0-9.]+)} $text -> slack]} {
        return none
    }
    return $slack
}

puts "timing: $::env(TIMING_CORNER) setup [worst max] hold [worst min] pulse [pulse_slack]"
