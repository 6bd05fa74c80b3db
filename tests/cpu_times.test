# Tests of the CPU-time report

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] flow cpu_times.tcl]

# Write one ngspice log with the given analysis and loading seconds, or with no report
proc write_log {folder analysis loading} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle "Circuit: test"
    if {$analysis ne ""} {
        puts $handle "Netlist loading time = $loading"
        puts $handle "Total analysis time (seconds) = $analysis"
    }
    close $handle
}

# A sign-off tree with one run in every configuration
proc write_tree {base} {
    file delete -force $base
    write_log [file join $base adc spec dc tt] 90 30
    write_log [file join $base adc spec dc ss_cold] 30 30
    foreach name {sampling comparator timer dac_array} {
        write_log [file join $base $name spec bench tt] 6 0
    }
}

set base [file join [temporaryDirectory] cpu_cases]
set report [file join [temporaryDirectory] cpu_time.rst]

test total-1 {known times add up to the total, in minutes} -body {
    write_tree $base
    exec tclsh $script $base $report
    set handle [open $report r]
    set text [read $handle]
    close $handle
    regexp {took ([0-9.]+) CPU-minutes of ngspice in (\d+) runs} $text - minutes runs
    list $minutes $runs
} -result {3.4 6}

test total-2 {a run without its rusage report fails} -body {
    write_tree $base
    write_log [file join $base timer spec bench ff_hot] "" ""
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*has no rusage report*}

test total-3 {a configuration with no run fails} -body {
    write_tree $base
    file delete -force [file join $base dac_array]
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*no sign-off run of dac_array*}

test total-4 {a garbled time fails} -body {
    write_tree $base
    write_log [file join $base adc spec dc ff_hot] "1.2.3" "x"
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*rusage report*}

test faults-1 {a planted fault's ngspice runs count, the sign-off command's own report of the fault does not} -body {
    write_tree $base
    write_log [file join $base comparator faults swapped] "" ""
    write_log [file join $base comparator faults swapped run spec comparator_bench tt] 60 0
    exec tclsh $script $base $report
    set handle [open $report r]
    set text [read $handle]
    close $handle
    regexp {took ([0-9.]+) CPU-minutes of ngspice in (\d+) runs} $text - minutes runs
    list $minutes $runs [regexp {fault swapped: comparator_bench} $text]
} -result {4.4 7 1}

test faults-2 {a log in no known place of a sign-off run fails} -body {
    write_tree $base
    write_log [file join $base timer spec bench tt extra] 6 0
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*in no known place*}

file delete -force $base $report
cleanupTests
