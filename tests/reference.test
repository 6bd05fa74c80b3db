# Tests of the reference recovery figures

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches reference.tcl]

# Write a table of conversions: each is {reference_at_sample reference_at_first_clock
# reference_at_second_clock}, the differential reference in volts with refn at 0.1 V
proc write_table {path conversions {extra ""}} {
    set handle [open $path w]
    puts $handle "time clk refp refn ckc"
    set index 0
    foreach conversion $conversions {
        lassign $conversion at_sample at_first at_second
        set start [expr {$index * 612.5e-9}]
        set sample [expr {$start + 250e-9}]
        set rows {}

        # track, the sample edge, then two comparator clocks, each a 1 ns pulse
        lappend rows [list $start 1.8 $at_sample 0]
        lappend rows [list [expr {$sample - 1e-10}] 1.8 $at_sample 0]
        lappend rows [list [expr {$sample + 1e-10}] 0 $at_sample 0]
        foreach clock {20e-9 45e-9} level [list $at_first $at_second] {
            set rise [expr {$sample + $clock}]
            lappend rows [list [expr {$rise - 1e-10}] 0 $level 0]
            lappend rows [list [expr {$rise + 1e-10}] 0 $level 1.8]
            lappend rows [list [expr {$rise + 1e-9}] 0 $level 0]
        }
        lappend rows [list [expr {$start + 610e-9}] 0 $at_second 0]
        foreach row $rows {
            lassign $row time clk difference ckc
            puts $handle [list $time $clk [expr {$difference + 0.1}] 0.1 $ckc]
        }
        incr index
    }
    if {$extra ne ""} {
        puts $handle $extra
    }
    close $handle
}

set directory [makeDirectory reference_cases]
set table [file join $directory reference.txt]

# Recovery figures of a written table
proc recovery_of {path} {
    return [reference::recovery [codes::read_table $path $reference::columns] 1.8]
}

test recovery-1 {known departures at a sample edge and at a comparator clock} -body {
    write_table $table {{1.2 1.2 1.2} {1.1995 1.2 1.199} {1.2 1.2 1.2}}
    lassign [recovery_of $table] \
        quiet samples clocks sample_error decision_error error_lsb
    format "%.4f %d %d %.2f %.2f %.4f" $quiet $samples $clocks \
        [expr {$sample_error * 1e3}] [expr {$decision_error * 1e3}] $error_lsb
} -result {1.2000 3 6 0.50 1.00 0.4267}

test recovery-2 {the worst departure counts, in either order} -body {
    write_table $table {{1.2 1.2 1.2} {1.2 1.198 1.2} {1.2 1.2 1.2005}}
    set first [lrange [recovery_of $table] 3 4]
    write_table $table {{1.2 1.2 1.2} {1.2 1.2 1.2005} {1.2 1.198 1.2}}
    set second [lrange [recovery_of $table] 3 4]
    list [format "%.2f %.2f" {*}[lmap value $first {expr {$value * 1e3}}]] \
        [format "%.2f %.2f" {*}[lmap value $second {expr {$value * 1e3}}]]
} -result {{0.00 2.00} {0.00 2.00}}

test recovery-3 {a departure above or below the quiet level counts alike} -body {
    write_table $table {{1.2 1.2 1.2} {1.2015 1.2 1.2} {1.1985 1.2 1.2}}
    format %.2f [expr {[lindex [recovery_of $table] 3] * 1e3}]
} -result {1.50}

test recovery-4 {one conversion is not enough} -body {
    write_table $table {{1.2 1.2 1.2}}
    recovery_of $table
} -returnCodes error -result {1 sample edges; recovery needs two or more}

test recovery-5 {the comparator clock counts at its rising edge, not its falling one} -body {
    # the reference departs by 3 mV only while the clock is high, after its rising edge
    set handle [open $table w]
    puts $handle "time clk refp refn ckc"
    foreach row {
        {0 1.8 1.3 0.1 0} {250e-9 1.8 1.3 0.1 0} {250.2e-9 0 1.3 0.1 0}
        {269.9e-9 0 1.3 0.1 0} {270.1e-9 0 1.3 0.1 1.8} {270.5e-9 0 1.303 0.1 1.8}
        {271.0e-9 0 1.303 0.1 0} {271.5e-9 0 1.3 0.1 0}
        {862.5e-9 1.8 1.3 0.1 0} {862.7e-9 0 1.3 0.1 0} {900e-9 0 1.3 0.1 0}
    } {
        puts $handle $row
    }
    close $handle
    lassign [recovery_of $table] \
        quiet samples clocks sample_error decision_error
    format "%d %d %.2f %.2f" $samples $clocks [expr {$sample_error * 1e3}] [expr {$decision_error * 1e3}]
} -result {2 1 0.00 0.00}

test read-1 {a missing file fails} -body {
    reference::report [file join $directory nothing.txt] 1.8
} -returnCodes error -match glob -result {no waveform file*}

test read-2 {a garbled line fails} -body {
    write_table $table {{1.2 1.2 1.2} {1.2 1.2 1.2}} "1e-6 0 1.3 0.1 abc"
    reference::report $table 1.8
} -returnCodes error -match glob -result {*'abc' is not a number}

test read-3 {a table without the comparator clock fails} -body {
    set handle [open $table w]
    puts $handle "time clk refp refn"
    puts $handle "0 1.8 1.3 0.1"
    puts $handle "1e-9 0 1.3 0.1"
    puts $handle "2e-9 0 1.3 0.1"
    close $handle
    reference::report $table 1.8
} -returnCodes error -match glob -result {*has no column ckc}

cleanupTests
