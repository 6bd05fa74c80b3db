# Test runner of the project

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests]
file mkdir $scratch

# run each tcltest file in its own interpreter and count its cases
set passed 0
set failed 0
set misses {}
foreach path [lsort [glob -directory $here *.test]] {
    puts "tests: running [file tail $path]"
    set output [exec tclsh $path -tmpdir $scratch 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        puts "tests: [file tail $path] printed no totals"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "tests: [file tail $path] skipped $skip cases"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
}

# run the logic testbench
set logic [file join $here logic run.tcl]
if {[file exists $logic]} {
    puts "tests: running the logic testbench"
    if {[catch {exec tclsh $logic 2>@1} output]} {
        puts $output
    } else {
        puts $output
    }
    if {[regexp {(\d+) passed, (\d+) failed} [lindex [split [string trim $output] "\n"] end] - pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "tests: the logic testbench printed no totals"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
