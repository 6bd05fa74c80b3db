# Tests of the power bench's figures and of the logic's parts

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches power power.tcl]
source [file join $root flow logic_parts.tcl]

set base [file join [temporaryDirectory] power_cases]
file mkdir $base

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a part run's log as ngspice prints it, among other lines
set moving_log {
Circuit: * andante power bench, one part of the logic as kit cells
vdd_uw = 1.0000000000e+02
reference_uw = 6.0000000000e+01
part_uw = 1.0000000000e+01
Maximum ngspice program size =  2635.785 MB.
}

test figures-1 {each figure of a run is read from its log} -body {
    set figures [power::read_figures $moving_log {vdd_uw reference_uw part_uw}]
    list [dict get $figures vdd_uw] [dict get $figures reference_uw] [dict get $figures part_uw]
} -result {1.0000000000e+02 6.0000000000e+01 1.0000000000e+01}

test figures-2 {a figure missing from the log fails} -body {
    power::read_figures [string map {"part_uw = " "part = "} $moving_log] {vdd_uw reference_uw part_uw}
} -returnCodes error -result {no part_uw is printed}

test figures-3 {a figure printed twice fails} -body {
    power::read_figures "$moving_log\npart_uw = 3\n" {part_uw}
} -returnCodes error -result {part_uw is printed twice}

test figures-4 {a figure that is not a number fails} -body {
    power::read_figures "vdd_uw = nan\n" {vdd_uw}
} -returnCodes error -result {vdd_uw is 'nan', not a number}

test size-1 {ngspice's program size is read, and its absence fails} -body {
    list [power::read_program_size $moving_log] [catch {power::read_program_size "no report"}]
} -result {2635.785 1}

# the report of /usr/bin/time -v, in part
set usage_text {
	Command being timed: "ngspice -b run.sp"
	User time (seconds): 200.50
	System time (seconds): 9.50
	Maximum resident set size (kbytes): 2621440
	Exit status: 0
}

test usage-1 {peak memory in MB and CPU time as user plus system} -body {
    set usage [power::read_usage $usage_text]
    list [format %.1f [dict get $usage rss_mb]] [format %.1f [dict get $usage cpu_s]] [dict get $usage status]
} -result {2560.0 210.0 0}

test usage-2 {a time report without its memory line fails} -body {
    power::read_usage [regsub {Maximum resident[^\n]*\n} $usage_text ""]
} -returnCodes error -result {the time report has no rss kb}

# two moving runs and one quiet run of known power
set moving_runs [list [dict create vdd_uw 100.0 reference_uw 60.0 part_uw 10.0] \
                     [dict create vdd_uw 101.0 reference_uw 61.0 part_uw 12.0]]
set quiet_runs [list [dict create part_uw 0.5]]

test combine-1 {the macro once, as the mean of VDD less its part; each part added once} -body {
    set result [power::combine $moving_runs $quiet_runs]
    set figures {}
    foreach name {total_uw vdd_uw reference_uw logic_uw moving_uw quiet_uw macro_uw macro_spread_uw reference_spread_uw} {
        lappend figures [format %.2f [dict get $result $name]]
    }
    set figures
} -result {172.50 112.00 60.50 22.50 22.00 0.50 89.50 1.00 1.00}

test combine-2 {a part that gives power back fails} -body {
    power::combine $moving_runs [list [dict create part_uw -0.5]]
} -returnCodes error -result {part 3 draws -0.5 uW from VDD, less than nothing}

test combine-3 {a part drawing more than the whole of VDD fails} -body {
    power::combine [list [dict create vdd_uw 10.0 reference_uw 60.0 part_uw 12.0]] {}
} -returnCodes error -result {part 1 draws 12 uW, more than VDD's 10 uW}

test combine-4 {a moving run without its reference fails, and so do no moving runs} -body {
    list [catch {power::combine [list [dict create vdd_uw 10.0 part_uw 1.0]] {}} message] $message \
        [catch {power::combine {} $quiet_runs} message] $message
} -result {1 {part 1 has no reference_uw} 1 {no moving part ran}}

# a small Liberty: two cells, capacitance in pF, an output pin with a nested group
set liberty [file join $base small.lib]
write_text $liberty {library ("small") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("kit__nand2_1") {
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                capacitance : 9.0;
            }
        }
    }
    cell ("kit__dff_1") {
        pin ("CLK") {
            capacitance : 0.0018000000;
        }
        pin ("D") {
            capacitance : 0.0017000000;
        }
    }
}
}

test caps-1 {input capacitance in fF, pF scaled, nested groups left out} -body {
    set caps [parts::pin_caps $liberty {kit__nand2_1 kit__dff_1}]
    list [format %.2f [dict get $caps kit__nand2_1 A]] [format %.2f [dict get $caps kit__nand2_1 B]] \
        [format %.2f [dict get $caps kit__dff_1 CLK]] [dict exists $caps kit__nand2_1 Y]
} -result {2.30 2.40 1.80 0}

test caps-2 {a cell missing from the Liberty fails} -body {
    parts::pin_caps $liberty {kit__nand2_1 kit__inv_1}
} -returnCodes error -result "$liberty has no input capacitance of kit__inv_1"

# a small netlist: held pins H and CK, moving pin M
#   x1 inverter of H         -> quiet
#   x2 nand of x1 and M      -> moving
#   x3 flop, clock CK, reset H, D x2  -> moving cell, but its output holds still
#   x4 inverter of x3                  -> quiet
#   x5 flop, clock M, reset H, D H     -> moving, output moves
#   x6 inverter of x5                  -> moving
#   x7 flop, clock CK, D H, no reset   -> quiet cell, but its state is unknown
#   x8 inverter of x7                  -> moving
set small_cells {
    x1 {inv 2 {A {H input} Y {n1 output}}}
    x2 {nand 4 {A {n1 input} B {M input} Y {n2 output}}}
    x3 {dff 20 {CLK {CK input} RESET_B {H input} D {n2 input} Q {n3 output}}}
    x4 {inv 2 {A {n3 input} Y {n4 output}}}
    x5 {dff 20 {CLK {M input} RESET_B {H input} D {H input} Q {n5 output}}}
    x6 {inv 2 {A {n5 input} Y {n6 output}}}
    x7 {dff 20 {CLK {CK input} D {H input} Q {n7 output}}}
    x8 {inv 2 {A {n7 input} Y {n8 output}}}
}
set small_ports {H input CK input M input}

test quiet-1 {cells whose inputs hold still, a flop's output holding with its clock} -body {
    parts::quiet_cells $small_cells {} $small_ports {H CK}
} -result {x1 x4 x7}

test quiet-2 {with nothing held, nothing is quiet; a held name that is no input pin fails} -body {
    list [parts::quiet_cells $small_cells {} $small_ports {}] \
        [catch {parts::quiet_cells $small_cells {} $small_ports {H Q}} message] $message
} -result {{} 1 {Q is not an input pin of the logic}}

test order-1 {d_cosim's bits: each 32-bit vector most significant bit first} -body {
    set names {}
    for {set index 0} {$index < 34} {incr index} {
        lappend names b$index
    }
    set listed [parts::msb_first $names]
    list [lrange $listed 0 1] [lrange $listed 31 33]
} -result {{b31 b30} {b0 b33 b32}}

test partition-1 {every cell in one part, parts of about equal MOSFETs} -body {
    set graph {
        n1 {{x1 Y} {{x2 A}}}
        n2 {{x2 Y} {{x3 D}}}
        n3 {{x3 Q} {{x4 A}}}
        n5 {{x5 Q} {{x6 A}}}
    }
    set parts [parts::partition $small_cells $graph {x1 x2 x3 x4 x5 x6 x7 x8} 2]
    set sizes {}
    foreach members $parts {
        set mos 0
        foreach cell $members {
            incr mos [lindex [dict get $small_cells $cell] 1]
        }
        lappend sizes $mos
    }
    list [lsort [concat {*}$parts]] $sizes
} -result {{x1 x2 x3 x4 x5 x6 x7 x8} {48 24}}

# The rest in Icarus under ngspice's shim, with the parts' own bridges: a kit buffer of an input
# that is high from the start, and a kit flop whose reset is low from the start, its reset
# released slowly through the receiver's unknown band at 10 ns, and an inverter of an input that
# first moves at 20 ns. The shim sets the inputs before any process starts, so a holder that only
# waited for a change held every input x, and left the buffer's output unreported, until the
# first input moved. The bridges list each vector most significant bit first, as the parts' decks do.
set holder_cells {
    x1 {sky130_fd_sc_hd__dfrtp_1 24 {CLK {CK input} D {D input} RESET_B {RST_N input} Q {q output}}}
    x2 {sky130_fd_sc_hd__inv_1 2 {A {M input} Y {m_n output}}}
    x3 {sky130_fd_sc_hd__buf_1 4 {A {D input} X {d_b output}}}
}
set holder_deck {* the rest's holder at time zero
.param vdd=1.8
vrst rst 0 pwl(0 0 10n 0 15n 1.8)
vck ck 0 0
vd d 0 1.8
vm m 0 pwl(0 0 20n 0 20.1n 1.8)
arx [rst ck d m] [d_rst d_ck d_d d_m] receiver
.model receiver RECEIVER
arest [d_m d_d d_ck d_rst] [d_d_b d_m_n d_q] rest
.model rest d_cosim simulation="ivlng" sim_args=["VVP"] delay=10p
adrv [d_d_b d_m_n d_q] [d_b m_n q] driver
.model driver DRIVER
.control
tran 0.1n 40n
meas tran d_b_early find v(d_b) at=5n
meas tran q_late find v(q) at=30n
meas tran m_n_late find v(m_n) at=30n
.endc
.end
}

test holder-1 {the rest holds its inputs from time zero: a buffer of a high input is high before any input moves, the flop takes the reset} -body {
    set folder [file join $base holder]
    file mkdir $folder
    set source [file join $folder rest.v]
    write_text $source "[parts::rest_verilog $holder_cells {RST_N CK D M} {q m_n d_b} {x1 x2 x3} 1]\n"
    set verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    parts::write_cells $verilog [file join $folder cells.v]
    set vvp [file join $folder rest.vvp]
    parts::compile_rest $source [file join $folder cells.v] $vvp
    set deck [file join $folder holder.sp]
    write_text $deck [string map [list VVP $vvp RECEIVER $parts::receiver DRIVER $parts::driver] \
                          $holder_deck]
    set log [exec ngspice -b $deck 2>@1]
    set levels {}
    foreach name {d_b_early q_late m_n_late} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log - level]} {
            error "the holder deck printed no $name:\n$log"
        }
        lappend levels [expr {$level > 1.6 ? "high" : $level < 0.2 ? "low" : "between"}]
    }
    set levels
} -result {high low low}

cleanupTests
