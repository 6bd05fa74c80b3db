# Tests of the entry script's input checks

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] andante]

# Run the entry script and return its exit code and output
proc entry {args} {
    global script
    set code [catch {exec bash $script {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [list $status $output]
}

test convert-1 {a word is not a differential voltage} -body {
    entry convert abc
} -match glob -result {2 *'abc' is not a number*}

test convert-2 {an input beyond +1.2 V is refused} -body {
    entry convert 5
} -match glob -result {2 *beyond the input range*}

test convert-3 {an input beyond -1.2 V is refused} -body {
    entry convert -1.3
} -match glob -result {2 *beyond the input range*}

test convert-4 {two numbers run together are refused} -body {
    entry convert 0.1.2
} -match glob -result {2 *not a number*}

test usage-1 {the usage names VD in volts} -body {
    entry
} -match glob -result {2 *differential input in volts*}

cleanupTests
