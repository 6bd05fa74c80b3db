# Tests of the coupling lumper that prepares the drawn array for the macro's benches

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] flow lump_couplings.tcl]
set base [file join [temporaryDirectory] lump_cases]
file mkdir $base
set in [file join $base in.spice]
set out [file join $base out.spice]

proc write_netlist {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# capacitance of each net, summed over every capacitor that touches it, in fF
proc net_totals {path} {
    set totals {}
    set handle [open $path r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b value]} {
            foreach net [list $a $b] {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $value * 1e15}]
            }
        }
    }
    close $handle
    return $totals
}

set netlist {
    "* test"
    ".subckt cell TOP A B VSS"
    "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "C0 A B 0.5e-15"
    "C1 A B 0.25e-15"
    "C2 A VSS 2e-15"
    "C3 TOP A 0.1e-15"
    "C4 B VSS 1e-15"
    "C5 A B 0.5e-15"
    ".ends cell"
}

test lump-1 {a small coupling moves to ground and each net keeps its capacitance} -body {
    write_netlist $in $netlist
    exec tclsh $script $in $out 2 VSS TOP
    set before [net_totals $in]
    set after [net_totals $out]
    set result {}
    foreach net {A B TOP} {
        lappend result [format %.3f [dict get $after $net]]
    }
    lappend result [expr {[dict get $before A] == [dict get $after A]}]
    set handle [open $out r]
    set text [read $handle]
    close $handle
    lappend result [regexp {C\d+ A B } $text] [regexp {C\d+ TOP A } $text] [regexp {X0 A B VSS VSS} $text]
} -result {3.350 2.250 0.100 1 0 1 1}

test lump-2 {a coupling at or above the threshold stays, parallel pieces summed} -body {
    write_netlist $in $netlist
    exec tclsh $script $in $out 1 VSS TOP
    set handle [open $out r]
    set text [read $handle]
    close $handle
    regexp {C\d+ \S+ \S+ (\S+)} [lsearch -inline -regexp [split $text "\n"] {^C\d+ (A B|B A) }] - value
    format %.3g [expr {$value * 1e15}]
} -result 1.25

test lump-3 {a missing netlist fails} -body {
    exec tclsh $script [file join $base nothing.spice] $out 1 VSS TOP
} -returnCodes error -match glob -result {*no netlist*}

test lump-4 {a garbled capacitor line fails} -body {
    write_netlist $in [linsert $netlist 3 "C9 A B x"]
    exec tclsh $script $in $out 1 VSS TOP
} -returnCodes error -match glob -result {*can't read the capacitor line*}

test lump-5 {a netlist with no capacitor fails} -body {
    write_netlist $in {"* test" ".subckt cell A VSS" ".ends cell"}
    exec tclsh $script $in $out 1 VSS TOP
} -returnCodes error -match glob -result {*has no capacitor*}

file delete -force $base
cleanupTests
