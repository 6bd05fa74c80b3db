# Tests of the assignment search

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model search.py]
set cases [file join $root tests cases search]
set directory [makeDirectory search_cases]

# Run the search and return its exit code and output
proc search {args} {
    global script
    set code [catch {exec python3 $script {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 2]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# Run the search on a case and return {output map_path}, failing on a non-zero exit
proc run_case {name {bits ""}} {
    global cases directory
    set map [file join $directory [file rootname $name].map]
    set options {}
    if {$bits ne ""} {
        lappend options --bits $bits
    }
    lassign [search [file join $cases $name] $map {*}$options] status output
    if {$status != 0} {
        error "search on $name exited $status: $output"
    }
    return [list $output $map]
}

# Read a figure of the search's report, e.g. "chosen map" and its INL
proc reported {output label} {
    if {![regexp -line "^$label: INL (\\S+) LSB \\(range 0 (\\S+), range 1 (\\S+)\\)" $output - worst range0 range1]} {
        error "no '$label' line in: $output"
    }
    return [list $worst $range0 $range1]
}

# Read side-unit records of a weight or map file into a dict keyed "P 5" or "ladder N"
proc read_records {path} {
    set records [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        dict set records [lrange $line 0 1] [lindex $line 2]
    }
    close $handle
    return $records
}

# Group errors: each group's weight over both sides less 16 x 2^g LSB
proc group_errors {weights map} {
    set errors {}
    for {set group 0} {$group < 6} {incr group} {
        set sum [expr {-16.0 * (1 << $group)}]
        dict for {key entry} $map {
            if {$entry == $group} {
                set sum [expr {$sum + [dict get $weights $key]}]
            }
        }
        lappend errors [format %.6f $sum]
    }
    return $errors
}

# INL of RANGE 0 and RANGE 1, from the levels of every code against the end-point line
proc inl_of {weights map} {
    set sums {}
    for {set group 0} {$group < 6} {incr group} {
        set sum 0.0
        dict for {key entry} $map {
            if {$entry == $group} {
                set sum [expr {$sum + [dict get $weights $key]}]
            }
        }
        lappend sums $sum
    }
    set ladder [expr {[dict get $weights {ladder P}] + [dict get $weights {ladder N}]}]
    set result {}
    foreach bits {10 9} {
        set last [expr {(1 << $bits) - 1}]
        set levels {}
        for {set code 0} {$code <= $last} {incr code} {
            set level [expr {($code & 15) / 16.0 * $ladder}]
            for {set group 0} {$group < $bits - 4} {incr group} {
                if {($code >> (4 + $group)) & 1} {
                    set level [expr {$level + [lindex $sums $group]}]
                }
            }
            lappend levels $level
        }
        set first [lindex $levels 0]
        set slope [expr {([lindex $levels end] - $first) / $last}]
        set worst 0.0
        for {set code 0} {$code <= $last} {incr code} {
            set distance [expr {abs([lindex $levels $code] - $first - $slope * $code) / $slope}]
            if {$distance > $worst} {
                set worst $distance
            }
        }
        lappend result $worst
    }
    return $result
}

# Reset map of the logic: units 0-31 group 5, 32-47 group 4, ..., unit 62 group 0
proc reset_map {} {
    set map [dict create]
    foreach side {P N} {
        set unit 0
        foreach {group count} {5 32 4 16 3 8 2 4 1 2 0 1} {
            for {set index 0} {$index < $count} {incr index} {
                dict set map [list $side $unit] $group
                incr unit
            }
        }
    }
    return $map
}

# Units of each group on each side, as "P5 32 P4 16 ..."
proc group_counts {map} {
    set counts [dict create]
    dict for {key entry} $map {
        dict incr counts "[lindex $key 0]$entry"
    }
    set result {}
    foreach side {P N} {
        foreach group {5 4 3 2 1 0} {
            lappend result $side$group [expr {[dict exists $counts $side$group] ? [dict get $counts $side$group] : 0}]
        }
    }
    return $result
}

# Chain layout: bit 3u+b is bit b of P unit u's entry, 189+3u+b of N unit u's; bit 377 is sent first
proc sent_bits {map} {
    set chain [lrepeat 378 0]
    foreach side {P N} offset {0 189} {
        for {set unit 0} {$unit < 63} {incr unit} {
            set entry [dict get $map [list $side $unit]]
            for {set bit 0} {$bit < 3} {incr bit} {
                lset chain [expr {$offset + 3 * $unit + $bit}] [expr {($entry >> $bit) & 1}]
            }
        }
    }
    return [join [lreverse $chain] ""]
}

set product {P5 32 P4 16 P3 8 P2 4 P1 2 P0 1 N5 32 N4 16 N3 8 N2 4 N1 2 N0 1}

test known-1 {reset map INL of the cancelling case: 1 LSB, as computed here} -body {
    lassign [run_case cancel.txt] output
    set weights [read_records [file join $cases cancel.txt]]
    list [reported $output "reset map"] [lmap value [inl_of $weights [reset_map]] {format %.4f $value}]
} -result {{1.0000 1.0000 0.9706} {1.0000 0.9706}}

test known-2 {the cancelling case: N unit 62 joins P units 0-31 in the 32-group, INL 0} -body {
    lassign [run_case cancel.txt] output map
    set weights [read_records [file join $cases cancel.txt]]
    set entries [read_records $map]
    set p32 {}
    for {set unit 0} {$unit < 32} {incr unit} {
        lappend p32 [dict get $entries [list P $unit]]
    }
    list [reported $output "chosen map"] [dict get $entries {N 62}] [lsort -unique $p32] \
        [expr {[group_counts $entries] eq $product}] [group_errors $weights $entries] \
        [lmap value [inl_of $weights $entries] {expr {$value < 1e-9}}]
} -result {{0.0000 0.0000 0.0000} 5 5 1 {0.000000 0.000000 0.000000 0.000000 0.000000 0.000000} {1 1}}

test order-1 {the better partner of N unit 62 wins when it is offered first} -body {
    lassign [run_case order_a.txt] output map
    set weights [read_records [file join $cases order_a.txt]]
    set entries [read_records $map]
    list [lindex [reported $output "chosen map"] 0] [group_errors $weights $entries] \
        [format %.4f [tcl::mathfunc::max {*}[inl_of $weights $entries]]]
} -result {0.2496 {0.000000 0.000000 0.000000 0.000000 0.000000 0.500000} 0.2496}

test order-2 {the better partner of N unit 62 wins when it is offered second} -body {
    lassign [run_case order_b.txt] output map
    set weights [read_records [file join $cases order_b.txt]]
    set entries [read_records $map]
    list [lindex [reported $output "chosen map"] 0] [group_errors $weights $entries] \
        [format %.4f [tcl::mathfunc::max {*}[inl_of $weights $entries]]]
} -result {0.2496 {0.000000 0.000000 0.000000 0.000000 0.000000 0.500000} 0.2496}

test order-3 {the worse partner would give more INL than the answer of order-1} -body {
    set weights [read_records [file join $cases order_a.txt]]
    set worse [reset_map]
    dict set worse {P 1} 0
    dict set worse {P 62} 5
    format %.4f [tcl::mathfunc::max {*}[inl_of $weights $worse]]
} -result 0.7494

test bits-1 {scan bits follow the chain layout, first sent first} -body {
    set bits [file join $directory cancel.bits]
    lassign [run_case cancel.txt $bits] output map
    set handle [open $bits]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set sent [lindex $lines 1]
    list [llength $lines] [string index [lindex $lines 0] 0] [string length $sent] \
        [expr {$sent eq [sent_bits [read_records $map]]}] [string range $sent 0 5] \
        [string range $sent 189 191] [string index $sent end]
} -result {2 # 378 1 101001 000 1}

test keep-1 {nominal weights keep the reset map} -body {
    lassign [run_case nominal.txt] output map
    list [regexp -line {^decision: reset map kept \(} $output] [reported $output "chosen map"] \
        [expr {[read_records $map] eq [reset_map]}]
} -result {1 {0.0000 0.0000 0.0000} 1}

test keep-2 {a gain of 0.1 LSB within sigmas of 0.02 LSB keeps the reset map} -body {
    lassign [run_case within.txt] output map
    list [regexp -line {^decision: reset map kept \(} $output] [lindex [reported $output "reset map"] 0] \
        [lindex [reported $output "chosen map"] 0] [expr {[read_records $map] eq [reset_map]}]
} -result {1 0.1000 0.1000 1}

test keep-3 {a gain of 1 LSB beyond sigmas of 0.02 LSB takes the found map} -body {
    lassign [run_case beyond.txt] output map
    set entries [read_records $map]
    list [regexp -line {^decision: reset map not kept,} $output] [lindex [reported $output "chosen map"] 0] \
        [expr {[dict get $entries {P 62}] == [dict get $entries {N 0}]}]
} -result {1 0.0000 1}

test fail-1 {a missing weight file fails with its name} -body {
    search [file join $cases absent.txt] [file join $directory absent.map]
} -match glob -result {1 {search: cannot read */absent.txt: No such file or directory}}

# Run the search on a garbled case and return its exit code and the message's tail
proc garbled {name} {
    global cases directory
    lassign [search [file join $cases $name] [file join $directory garbled.map]] status output
    if {[string match *Traceback* $output]} {
        return [list $status traceback]
    }
    return [list $status [regsub {^search: \S+/} $output {}]]
}

test fail-2 {a fifth field on a line} -body {
    garbled garbled_fields.txt
} -result {1 {garbled_fields.txt line 6: expected 'P|N UNIT WEIGHT [SIGMA]', found 'P 3 8 0.1 7'}}

test fail-3 {a missing unit} -body {
    garbled garbled_count.txt
} -result {1 {garbled_count.txt: 1 of the 128 weights are missing (N 40)}}

test fail-4 {a unit given twice} -body {
    garbled garbled_duplicate.txt
} -result {1 {garbled_duplicate.txt line 131: unit P 5 is given twice}}

test fail-5 {a weight that is not a number} -body {
    garbled garbled_number.txt
} -result {1 {garbled_number.txt line 10: weight '8,0' is not a number}}

test fail-6 {a negative weight} -body {
    garbled garbled_negative.txt
} -result {1 {garbled_negative.txt line 12: weight -8 is not positive}}

test fail-7 {a zero weight} -body {
    garbled garbled_zero.txt
} -result {1 {garbled_zero.txt line 69: weight 0 is not positive}}

test fail-8 {a unit number beyond 62} -body {
    garbled garbled_unit.txt
} -result {1 {garbled_unit.txt line 131: unit '63' is not a unit number 0 to 62}}

test fail-9 {a missing ladder line} -body {
    garbled garbled_ladder.txt
} -result {1 {garbled_ladder.txt: 1 of the 128 weights are missing (ladder N)}}

cleanupTests
