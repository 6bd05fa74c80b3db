# Tests of the conversion figures

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches codes.tcl]

set lsb [expr {1.2 / 512.0}]

# Write a waveform table of conversions: each is {vd code done_after_ns}
proc write_table {path conversions {extra ""}} {
    set handle [open $path w]
    puts $handle "time clk inp inn done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9"
    set index 0
    set code_before 0
    foreach conversion $conversions {
        lassign $conversion vd code after
        set start [expr {$index * 1e-6}]
        set sample [expr {$start + 0.4e-6}]
        set done [expr {$sample + $after * 1e-9}]
        set vinp [expr {0.6 + $vd / 2.0}]
        set vinn [expr {0.6 - $vd / 2.0}]

        # tracking, the sample edge, then DONE and the new code
        foreach {time track done_level code_now} [list \
                $start 1.8 0 $code_before \
                [expr {$sample - 1e-10}] 1.8 0 $code_before \
                [expr {$sample + 1e-10}] 0 0 $code_before \
                [expr {$done - 1e-10}] 0 0 $code_before \
                [expr {$done + 1e-10}] 0 1.8 $code \
                [expr {$start + 0.99e-6}] 0 1.8 $code] {
            set row [list $time $track $vinp $vinn $done_level]
            for {set bit 0} {$bit < 10} {incr bit} {
                lappend row [expr {(($code_now >> $bit) & 1) ? 1.8 : 0.0}]
            }
            puts $handle $row
        }
        set code_before $code
        incr index
    }
    if {$extra ne ""} {
        puts $handle $extra
    }
    close $handle
}

set directory [makeDirectory codes_cases]
set table [file join $directory codes.txt]

test read-1 {codes, inputs and times of known conversions} -body {
    write_table $table [list [list [expr {-100.5 * $lsb}] 411 250] [list [expr {37.5 * $lsb}] 549 300.5]]
    set records [codes::conversions [codes::read_table $table] 1.8]
    set result {}
    foreach record $records {
        lassign $record sample vd code time
        lappend result [format "%.3f %.2f %d %.1f" [expr {$sample * 1e6}] [expr {$vd / $lsb}] $code $time]
    }
    set result
} -result {{0.400 -100.50 411 250.0} {1.400 37.50 549 300.5}}

test ideal-1 {ideal code rounds down, on both sides of zero} -body {
    list [codes::ideal [expr {0.5 * $lsb}]] [codes::ideal [expr {-0.5 * $lsb}]] \
        [codes::ideal [expr {-1.0 * $lsb}]] [codes::ideal [expr {255.2 * $lsb}]]
} -result {512 511 511 767}

test function-1 {error at zero has no gain allowance} -body {
    codes::function_error [list [list 0 [expr {0.5 * $lsb}] 515 300]]
} -result 3.0

test function-2 {the allowance is 4% of the distance from 512, not 2% or 8%} -body {
    format %.2f [codes::function_error [list [list 0 [expr {100.5 * $lsb}] 618 300]]]
} -result 2.00

test function-3 {a code below a negative ideal counts the same} -body {
    format %.2f [codes::function_error [list [list 0 [expr {-99.5 * $lsb}] 406 300]]]
} -result 2.00

test function-4 {the worst conversion wins in either order} -body {
    set good [list 0 [expr {0.5 * $lsb}] 512 300]
    set bad [list 0 [expr {0.5 * $lsb}] 510 300]
    list [codes::function_error [list $good $bad]] [codes::function_error [list $bad $good]]
} -result {2.0 2.0}

test function-5 {a conversion without a code fails} -body {
    codes::function_error [list [list 0 0.0 none none]]
} -returnCodes error -match glob -result {*gave no code}

test linearity-1 {ideal codes have no INL and no gain error} -body {
    set records {}
    foreach step {-400 -100 0 250 450} {
        lappend records [list 0 [expr {($step + 0.5) * $lsb}] [expr {512 + $step}] 300]
    }
    lassign [codes::linearity $records] inl gain
    format "%.3f %.3f" $inl $gain
} -result {0.000 0.000}

test linearity-2 {a 2% short slope and one code off by 2} -body {
    set records {}
    foreach step {-500 -250 0 250 500} {
        set code [expr {512 + int(round($step * 0.98))}]
        if {$step == 250} {
            incr code 2
        }
        lappend records [list 0 [expr {$step * $lsb}] $code 300]
    }
    lassign [codes::linearity $records] inl gain
    format "%.2f %.2f" $inl $gain
} -result {2.00 2.00}

test linearity-3 {equal end inputs fail} -body {
    codes::linearity [list {0 0.1 600 1} {0 0.2 640 1} {0 0.1 600 1}]
} -returnCodes error -match glob -result {*end inputs are equal}

test ripple-1 {distance from the quiet code of the same input, worst in either order} -body {
    set quiet [list {0 0.1 600 1} {0 -0.1 430 1}]
    set first [concat $quiet [list {0 0.1 603 1} {0 -0.1 430 1} {0 0.1 601 1}]]
    set last [concat $quiet [list {0 0.1 601 1} {0 -0.1 430 1} {0 0.1 603 1}]]
    list [codes::ripple_error $first 2] [codes::ripple_error $last 2] \
        [codes::ripple_error [concat $quiet [list {0 0.1 600 1} {0 -0.1 427 1}]] 2]
} -result {3 3 3}

test ripple-2 {no disturbed conversion fails} -body {
    codes::ripple_error [list {0 0.1 600 1} {0 -0.1 430 1}] 2
} -returnCodes error -match glob -result {*no disturbed conversion*}

test time-1 {the longest conversion in either order} -body {
    list [codes::conversion_time {{0 0 1 310.5} {0 0 1 250}}] [codes::conversion_time {{0 0 1 250} {0 0 1 310.5}}]
} -result {310.5 310.5}

test report-1 {a bench with fewer conversions than expected fails} -body {
    write_table $table [list [list 0.0 512 250]]
    codes::report function $table 1.8 2
} -returnCodes error -match glob -result {*expected 2 conversions, found 1}

test report-2 {dc figures of a known set} -body {
    set conversions {}
    foreach step {-480 -200 0 200 480} {
        lappend conversions [list [expr {($step + 0.5) * $lsb}] [expr {512 + $step}] [expr {300 + $step / 10.0}]]
    }
    write_table $table $conversions
    codes::report dc $table 1.8 5
} -output {*inl_lsb = 0.0000
gain_error_pct = 0.0000
conversion_ns = 348.00
} -match glob

test report-5 {a dc conversion after the linearity inputs counts for time, not for linearity} -body {
    set conversions {}
    foreach step {-480 -200 0 200 480} {
        lappend conversions [list [expr {($step + 0.5) * $lsb}] [expr {512 + $step}] 300]
    }
    lappend conversions [list [expr {-31 * $lsb}] 475 410]
    write_table $table $conversions
    codes::report dc $table 1.8 6 5
} -output {*inl_lsb = 0.0000
gain_error_pct = 0.0000
conversion_ns = 410.00
} -match glob

test report-6 {the same conversion among the linearity inputs counts} -body {
    set conversions {}
    foreach step {-480 -200 0 200 480} {
        lappend conversions [list [expr {($step + 0.5) * $lsb}] [expr {512 + $step}] 300]
    }
    lappend conversions [list [expr {-31 * $lsb}] 475 410]
    write_table $table $conversions
    codes::report dc $table 1.8 6 6
} -output {*inl_lsb = 11.7726
*} -match glob

test report-7 {more linearity inputs than conversions fail} -body {
    write_table $table [list [list 0.0 512 250] [list 0.3 640 260] [list 0.6 768 270]]
    codes::report dc $table 1.8 3 4
} -returnCodes error -match glob -result {linearity needs between 3 and 3 conversions*}

test report-3 {the code of the last conversion} -body {
    write_table $table [list [list 0.0 512 250] [list 0.3 640 260]]
    codes::report code $table 1.8 2
} -output {*code = 640
ideal = 640
conversion_ns = 260.0
} -match glob

test report-4 {an unknown mode fails} -body {
    codes::report median $table 1.8 2
} -returnCodes error -result {unknown mode median}

test missing-1 {a missing file fails} -body {
    codes::read_table [file join $directory nothing.txt]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-1 {a garbled line fails} -body {
    write_table $table [list [list 0.0 512 250]] "1e-6 0 0.6 0.6 x 0 0 0 0 0 0 0 0 0 0"
    codes::read_table $table
} -returnCodes error -match glob -result {*is not a number}

test garbled-2 {a short line fails} -body {
    write_table $table [list [list 0.0 512 250]] "1e-6 0 0.6"
    codes::read_table $table
} -returnCodes error -match glob -result {*fields, not 15}

test garbled-3 {a missing column fails} -body {
    set handle [open $table w]
    puts $handle "time clk inp inn done\n0 0 0 0 0\n1 0 0 0 0\n2 0 0 0 0"
    close $handle
    codes::read_table $table
} -returnCodes error -match glob -result {*no column dout0}

test missing-2 {a conversion without DONE gives no code} -body {
    write_table $table [list [list 0.0 512 250]]
    set handle [open $table r]
    set text [read $handle]
    close $handle
    set rows [split [string trim $text] "\n"]
    set handle [open $table w]
    puts $handle [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        puts $handle [lreplace $row 4 4 0]
    }
    close $handle
    lindex [codes::conversions [codes::read_table $table] 1.8] 0 2
} -result none

cleanupTests
