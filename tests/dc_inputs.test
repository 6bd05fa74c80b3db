# Tests of the dc bench's input choice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model dc_inputs.tcl]
set lsb [expr {1.2 / 512.0}]

# an ideal transfer: the transition into code c at (c - 512) LSB
proc ideal_transfer {shift} {
    global lsb
    set levels {}
    for {set code 1} {$code <= 1023} {incr code} {
        dict set levels $code [expr {($code - 512 + $shift) * $lsb}]
    }
    return $levels
}

proc in_lsb {volts} {
    global lsb
    return [format %.2f [expr {$volts / $lsb}]]
}

test choose-1 {an ideal transfer keeps the code centre, half an LSB from both transitions} -body {
    lassign [dc_inputs::choose 600 [list [ideal_transfer 0.0]]] volts margin
    list [in_lsb $volts] [format %.2f $margin]
} -result {88.50 0.50}

test choose-2 {transitions on the centres move the input 0.4 LSB, above the centre first} -body {
    lassign [dc_inputs::choose 600 [list [ideal_transfer 0.5]]] volts margin
    list [in_lsb $volts] [format %.2f $margin]
} -result {88.90 0.40}

test choose-3 {the same shift of the other sign moves it the same way} -body {
    lassign [dc_inputs::choose 600 [list [ideal_transfer -0.5]]] volts margin
    list [in_lsb $volts] [format %.2f $margin]
} -result {88.90 0.40}

test choose-4 {two transfers half an LSB apart leave no input 0.3 LSB from both} -body {
    lassign [dc_inputs::choose 600 [list [ideal_transfer 0.0] [ideal_transfer 0.5]]] volts margin
    expr {$margin < 0.3}
} -result 1

test choose-5 {the worst of two transfers decides, in either order} -body {
    set first [dc_inputs::choose 600 [list [ideal_transfer 0.0] [ideal_transfer 0.2]]]
    set second [dc_inputs::choose 600 [list [ideal_transfer 0.2] [ideal_transfer 0.0]]]
    list [in_lsb [lindex $first 0]] [format %.2f [lindex $first 1]] \
        [in_lsb [lindex $second 0]] [format %.2f [lindex $second 1]]
} -result {88.60 0.40 88.60 0.40}

test main-1 {a missing parameters file fails} -body {
    exec tclsh [file join $root benches model dc_inputs.tcl] [file join [temporaryDirectory] out.spice] \
        tt=nothing.txt ss_cold=nothing.txt ff_hot=nothing.txt
} -returnCodes error -match glob -result {*no parameters file nothing.txt*}

test main-2 {an unknown corner fails} -body {
    exec tclsh [file join $root benches model dc_inputs.tcl] [file join [temporaryDirectory] out.spice] \
        tt=a ss_cold=b nokit=c
} -returnCodes error -match glob -result {*unknown corner nokit*}

test main-3 {a garbled corner argument fails} -body {
    exec tclsh [file join $root benches model dc_inputs.tcl] [file join [temporaryDirectory] out.spice] \
        tt=a ss_cold=b ff_hot
} -returnCodes error -match glob -result {*'ff_hot' is not CORNER=PARAMETERS*}

cleanupTests
