#!/usr/bin/env tclsh
# Logic testbench runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
file mkdir $build
cd $root

set passed 0
set failed 0
set unknown -1
set misses {}
set broken 0

proc record {name good} {
    global passed failed misses
    if {$good} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name"
    }
}

proc finish {} {
    global passed failed unknown misses
    foreach miss $misses {
        puts "listed miss: $miss"
    }
    if {$unknown < 0} {
        set unknown 1
    }
    puts "failures = $failed"
    puts "unknown_outputs = $unknown"
    puts "$passed passed, $failed failed"
    # The figures judge the logic; the exit status says only whether the bench could run:
    # a compile that failed or a run that stopped before its summary exits 1
    global broken
    exit [expr {$broken ? 1 : 0}]
}

# Compile the co-simulation view
puts "compiling the co-simulation view"
record "co-simulation view compiles" [expr {![catch {
    exec iverilog -g2012 -s andante_logic_cosim -o [file join $build tb_cosim_view.vvp] \
        rtl/andante_logic.sv rtl/cosim/held_inputs.sv rtl/cosim/andante_logic_cosim.sv
} message]}]

# Compile the RTL with the model's array, comparator and timer, and the testbench
set model {}
foreach path [lsort [glob model/*.sv]] {
    if {[file tail $path] ne "model_bench.sv"} {
        lappend model $path
    }
}
puts "compiling rtl/andante_logic.sv with [join $model {, }] and tests/logic/tb_andante_logic.sv"
set sources [concat [lsort [glob rtl/*.sv]] $model [list tests/logic/tb_andante_logic.sv]]
if {[catch {exec iverilog -g2012 -s tb_andante_logic -o [file join $build tb_andante_logic.vvp] {*}$sources} message]} {
    puts $message
    record "testbench compiles" 0
    set broken 1
    finish
}

# Run it, echoing its progress
puts "running the testbench"
set channel [open [list | vvp -n [file join $build tb_andante_logic.vvp] 2>@1] r]
set summary 0
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^PASS } $line]} {
        incr passed
    } elseif {[regexp {^FAIL (.*)$} $line -> name]} {
        incr failed
        lappend misses $name
    } elseif {[regexp {^testbench: \d+ passed, \d+ failed$} $line]} {
        set summary 1
    } elseif {[regexp {^unknown output bits: (\d+)$} $line -> count]} {
        set unknown $count
    }
}
if {[catch {close $channel} message]} {
    puts "vvp: $message"
    set summary 0
}

# A bench that stopped before its summary fails
if {!$summary} {
    record "testbench ran to its summary" 0
    set broken 1
}
finish
