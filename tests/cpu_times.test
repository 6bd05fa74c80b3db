# Tests of the CPU-time report

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] flow cpu_times.tcl]

# Write one ngspice log with the given analysis and loading seconds and program size in MB, or
# with no report
proc write_log {folder analysis loading {size 150.5}} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle "Circuit: test"
    if {$analysis ne ""} {
        puts $handle "Netlist loading time = $loading"
        puts $handle "Total analysis time (seconds) = $analysis"
        puts $handle "Maximum ngspice program size = $size MB."
        puts $handle "Current ngspice program size =  12.000 MB."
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

test memory-1 {the largest peak of a bench's runs is its peak, in either order} -body {
    write_tree $base
    write_log [file join $base adc spec dc tt] 90 30 3500.2
    write_log [file join $base adc spec dc ss_cold] 30 30 1200.0
    exec tclsh $script $base $report
    set first [exec grep -A 6 {^   \* - adc} $report]
    write_log [file join $base adc spec dc tt] 90 30 1200.0
    write_log [file join $base adc spec dc ss_cold] 30 30 3500.2
    exec tclsh $script $base $report
    set second [exec grep -A 6 {^   \* - adc} $report]
    list [lindex [split $first "\n"] end] [lindex [split $second "\n"] end]
} -result {{     - 3500} {     - 3500}}

test memory-2 {the largest peak of the run is named with its bench} -body {
    write_tree $base
    write_log [file join $base timer spec bench ff_hot] 6 0 5000
    exec tclsh $script $base $report
    set handle [open $report r]
    set text [read $handle]
    close $handle
    regexp {largest peak memory of one run was (\d+) MB \(([^)]*)\)} $text - peak where
    list $peak $where
} -result {5000 {timer bench}}

test memory-3 {a run without its program size fails} -body {
    write_tree $base
    set handle [open [file join $base adc spec dc tt run.log] w]
    puts $handle "Netlist loading time = 1\nTotal analysis time (seconds) = 2"
    close $handle
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*has no program size*}

test memory-4 {a garbled program size fails} -body {
    write_tree $base
    write_log [file join $base adc spec dc tt] 90 30 lots
    exec tclsh $script $base $report
} -returnCodes error -match glob -result {*unreadable program size 'lots'*}

test parts-1 {the power bench's parts count under their bench} -body {
    write_tree $base
    write_log [file join $base adc spec power tt part1] 60 0 2600
    write_log [file join $base adc spec power tt part2] 60 0 2500
    exec tclsh $script $base $report
    set handle [open $report r]
    set text [read $handle]
    close $handle
    list [regexp {took ([0-9.]+) CPU-minutes of ngspice in (\d+) runs} $text - minutes runs] $minutes $runs \
        [regexp {\* - adc\n     - power, its parts\n     - 2\n     - 2.0\n     - -\n     - -\n     - 2600} $text]
} -result {1 5.4 8 1}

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
