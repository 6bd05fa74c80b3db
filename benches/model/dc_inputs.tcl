# Inputs of the dc bench

# The sixteen linearity inputs sit near the centres of codes 40 to 985, 63 codes apart. At each
# corner each is moved to the input nearest its ideal centre that lies at least 0.4 LSB from
# every transition of the model's transfer at that corner (0.3 LSB at the least), so that one
# code per input measures the transfer and not the quantiser. One set does not serve all three
# corners: their ladder and group weights differ, and their transitions within a group of 16
# codes slide against each other. A seventeenth input sits exactly on the ideal lower transition
# of code 481, so that a decision lands near its threshold and the timeout can fire; it counts
# only for the conversion time. The deck picks its corner's set by the supply that signoff gives
# it: 1.62 V is ss_cold, 1.98 V is ff_hot, any other is tt.
#
#   tclsh benches/model/dc_inputs.tcl OUT.spice tt=PARAMETERS.txt ss_cold=PARAMETERS.txt ff_hot=PARAMETERS.txt

namespace eval dc_inputs {
    variable lsb [expr {1.2 / 512.0}]
    variable codes {40 103 166 229 292 355 418 481 544 607 670 733 796 859 922 985}
    variable timing_code 481
    variable least_margin 0.3
    variable wanted_margin 0.4
    variable search_lsb 3.0
    variable search_step 0.01
    variable full_scale_share 0.95
    variable common_mode 0.6
    variable supply_test {ss_cold {vdd < 1.7} ff_hot {vdd > 1.9} tt {}}
    variable first_change 762.5
    variable period 612.5
}

proc dc_inputs::fail {message} {
    puts stderr "dc_inputs: $message"
    exit 1
}

# Transition levels of the model at one corner: code -> differential input in volts
proc dc_inputs::transitions {binary parameters work corner} {
    set jobs [file join $work $corner.jobs]
    set result [file join $work $corner.out]
    set handle [open $jobs w]
    puts $handle "params $parameters\nnoise 0\nrange 0\ntransitions"
    close $handle
    file delete $result
    if {[catch {exec $binary +jobs=$jobs +out=$result 2>@1} output]} {
        fail "the model stopped at $corner: $output"
    }
    set handle [open $result r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^end$} $text]} {
        fail "the model's output at $corner has no end line"
    }
    set levels {}
    foreach line [split $text "\n"] {
        if {[regexp {^transition (\d+) (\S+)$} $line -> code level]} {
            if {![string is double -strict $level]} {
                fail "transition of code $code at $corner is not a number: $level"
            }
            dict set levels $code $level
        }
    }
    if {[dict size $levels] != 1023} {
        fail "[dict size $levels] transitions at $corner, not 1023"
    }
    return $levels
}

# The input nearest a code centre whose margin reaches the wanted margin at every transfer given;
# the largest margin found when none does
proc dc_inputs::choose {code transfers} {
    variable lsb
    variable search_lsb
    variable search_step
    variable wanted_margin
    variable full_scale_share
    set centre [expr {($code - 512 + 0.5) * $lsb}]
    set limit [expr {$full_scale_share * 512 * $lsb}]

    # keep the transitions near the centre, since a farther one cannot be the nearest
    set window [expr {($search_lsb + 2.0) * $lsb}]
    set nearby {}
    foreach levels $transfers {
        set kept {}
        dict for {other level} $levels {
            if {abs($level - $centre) <= $window} {
                lappend kept $level
            }
        }
        if {[llength $kept] == 0} {
            fail "no transition of the model within [expr {$search_lsb + 2.0}] LSB of code $code"
        }
        lappend nearby $kept
    }

    # search outward from the centre, alternating sides
    set best {}
    set best_margin -1.0
    set steps [expr {int(round($search_lsb / $search_step))}]
    for {set index 0} {$index <= 2 * $steps} {incr index} {
        set offset [expr {(($index + 1) / 2) * $search_step * ($index % 2 ? 1 : -1)}]
        set volts [expr {$centre + $offset * $lsb}]
        if {abs($volts) > $limit} {
            continue
        }
        set least inf
        foreach levels $nearby {
            foreach level $levels {
                set least [expr {min($least, abs($volts - $level) / $lsb)}]
            }
        }
        if {$least >= $wanted_margin - 1e-9} {
            return [list $volts $least]
        }
        if {$least > $best_margin} {
            set best_margin $least
            set best $volts
        }
    }
    return [list $best $best_margin]
}

# PWL values of one set of inputs around the common mode, for each side
proc dc_inputs::sides {inputs} {
    variable common_mode
    set positive {}
    set negative {}
    foreach volts $inputs {
        lappend positive [format %.7f [expr {$common_mode + $volts / 2.0}]]
        lappend negative [format %.7f [expr {$common_mode - $volts / 2.0}]]
    }
    return [list $positive $negative]
}

# One PWL source whose every level picks its corner's value by the supply
proc dc_inputs::pwl_source {name node sets} {
    variable supply_test
    variable first_change
    variable period
    set levels {}
    set count [llength [lindex $sets 1]]
    for {set index 0} {$index < $count} {incr index} {
        set expression {}
        foreach {corner values} $sets {
            set test [dict get $supply_test $corner]
            set value [lindex $values $index]
            append expression [expr {$test eq "" ? $value : "$test ? $value : "}]
        }
        lappend levels "{$expression}"
    }
    # change the input as CLK rises, so that each level is held from one track phase to the next
    set points [list 0 [lindex $levels 0]]
    set time $first_change
    foreach previous [lrange $levels 0 end-1] value [lrange $levels 1 end] {
        lappend points [format %gn $time] $previous [format %gn [expr {$time + 1}]] $value
        set time [expr {$time + $period}]
    }
    set lines [list "$name $node 0 pwl("]
    foreach {time level} $points {
        lappend lines "+ $time $level"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

proc dc_inputs::main {argv} {
    variable codes
    variable timing_code
    variable least_margin
    variable lsb
    variable supply_test
    if {[llength $argv] != 4} {
        fail "usage: tclsh benches/model/dc_inputs.tcl OUT.spice tt=PARAMETERS.txt ss_cold=PARAMETERS.txt ff_hot=PARAMETERS.txt"
    }
    set out [lindex $argv 0]
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set binary [file join $root build model obj Vmodel_bench]
    if {![file executable $binary]} {
        fail "no model binary $binary; run make model"
    }
    set work [file join $root build dc_inputs]
    file mkdir $work

    # read each corner's parameters
    set given {}
    foreach pair [lrange $argv 1 end] {
        if {![regexp {^(\w+)=(.+)$} $pair -> corner parameters]} {
            fail "'$pair' is not CORNER=PARAMETERS"
        }
        if {![dict exists $supply_test $corner]} {
            fail "unknown corner $corner; give tt, ss_cold and ff_hot"
        }
        dict set given $corner $parameters
    }
    if {[dict size $given] != 3} {
        fail "give each of tt, ss_cold and ff_hot once"
    }
    dict for {corner parameters} $given {
        if {![file readable $parameters]} {
            fail "no parameters file $parameters"
        }
        dict set given $corner [file normalize $parameters]
    }

    # choose each corner's linearity inputs on its own transfer
    set positives {}
    set negatives {}
    set notes {}
    foreach corner {ss_cold ff_hot tt} {
        puts "dc_inputs: transitions of the model at $corner"
        set transfer [transitions $binary [dict get $given $corner] $work $corner]
        set inputs {}
        foreach code $codes {
            lassign [choose $code [list $transfer]] volts margin
            if {$margin < $least_margin} {
                fail [format "no input near code %d lies %.2f LSB from every transition at %s (best %.3f)" \
                          $code $least_margin $corner $margin]
            }
            lappend inputs $volts
            set shift [expr {$volts / $lsb - ($code - 512 + 0.5)}]
            lappend notes [format "* %-7s code %4d: vd %+.7f V, %+.2f LSB from its centre, %.2f LSB from the nearest transition" \
                               $corner $code $volts $shift $margin]
            puts [lindex $notes end]
        }
        lappend inputs [expr {($timing_code - 512) * $lsb}]
        lassign [sides $inputs] positive negative
        lappend positives $corner $positive
        lappend negatives $corner $negative
    }

    # write both sources, each level chosen by the supply
    set handle [open $out w]
    puts $handle "* Inputs of the dc bench"
    puts $handle "* Generated by benches/model/dc_inputs.tcl (make dc-inputs) from the model's transfer at"
    puts $handle "* each corner; do not edit. At each corner sixteen linearity inputs, then one on the lower"
    puts $handle "* transition of code $timing_code. Each level is the ss_cold value at 1.62 V, the ff_hot value"
    puts $handle "* at 1.98 V and the tt value at any other supply."
    puts $handle [join $notes "\n"]
    puts $handle [pwl_source vinp inp_src $positives]
    puts $handle [pwl_source vinn inn_src $negatives]
    close $handle
    puts "dc_inputs: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dc_inputs::main $argv
}
