# Conversion figures from a bench's waveforms

namespace eval codes {
    # 1.2 V over 512 codes on each side of zero
    variable lsb [expr {1.2 / 512.0}]
    variable gain_allowance 0.04
    variable columns {time clk inp inn done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9}
}

# Read a table that ngspice's wrdata wrote with one scale and vector names
proc codes::read_table {path {columns ""}} {
    if {$columns eq ""} {
        set columns $codes::columns
    }
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform file $path has no data"
    }

    # map the header's names to columns
    set header [lindex $lines 0]
    set names {}
    foreach name $header {
        lappend names [string tolower $name]
    }
    foreach name $columns {
        if {[lsearch -exact $names $name] < 0} {
            error "waveform file $path has no column $name"
        }
        dict set table $name {}
    }

    # check every row before using it
    set width [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "line $number of $path has [llength $line] fields, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "line $number of $path: '$value' is not a number"
            }
            if {[dict exists $table $name]} {
                dict lappend table $name $value
            }
        }
    }
    return $table
}

# Times at which a waveform crosses a level, rising or falling
proc codes::crossings {times values level edge} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Linear interpolation of a waveform at one time
proc codes::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# One record a conversion: sample time, differential input, code, time to DONE
# The sample edge is the falling edge of the CLK pin, and the input is read at the sources,
# ahead of their 100 ohm, so that a kick from the switches does not hide in it.
proc codes::conversions {table vdd} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set samples [crossings $times [dict get $table clk] $half fall]
    set dones [crossings $times [dict get $table done] $half rise]

    set records {}
    foreach sample $samples next [concat [lrange $samples 1 end] [list [lindex $times end]]] {
        set vd [expr {[value_at $times [dict get $table inp] $sample]
                      - [value_at $times [dict get $table inn] $sample]}]

        # read the code 1 ns after DONE rises, before the next sample edge
        set done {}
        foreach time $dones {
            if {$time > $sample && $time < $next} {
                set done $time
                break
            }
        }
        if {$done eq ""} {
            lappend records [list $sample $vd none none]
            continue
        }
        set code 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [value_at $times [dict get $table dout$bit] [expr {min($done + 1e-9, [lindex $times end])}]]
            set code [expr {2 * $code + ($level > $half)}]
        }
        lappend records [list $sample $vd $code [expr {($done - $sample) * 1e9}]]
    }
    return $records
}

# Ideal code of a differential input
proc codes::ideal {vd} {
    variable lsb
    return [expr {int(floor(512 + $vd / $lsb + 1e-9))}]
}

# Largest error beyond the gain allowance, floored at zero
proc codes::function_error {records} {
    variable gain_allowance
    set worst 0.0
    foreach record $records {
        lassign $record sample vd code
        if {$code eq "none"} {
            error "conversion at [format %.4g $sample] s gave no code"
        }
        set ideal [ideal $vd]
        set excess [expr {abs($code - $ideal) - $gain_allowance * abs($ideal - 512)}]
        set worst [expr {max($worst, $excess)}]
    }
    return $worst
}

# Largest distance from the line through the end codes, and gain error
proc codes::linearity {records} {
    variable lsb
    if {[llength $records] < 3} {
        error "linearity needs three conversions or more"
    }
    foreach record $records {
        if {[lindex $record 2] eq "none"} {
            error "conversion at [format %.4g [lindex $record 0]] s gave no code"
        }
    }
    lassign [lindex $records 0] - first_vd first_code
    lassign [lindex $records end] - last_vd last_code
    if {$last_vd == $first_vd} {
        error "the end inputs are equal"
    }
    set slope [expr {double($last_code - $first_code) / ($last_vd - $first_vd)}]
    set inl 0.0
    foreach record $records {
        lassign $record - vd code
        set line [expr {$first_code + $slope * ($vd - $first_vd)}]
        set inl [expr {max($inl, abs($code - $line))}]
    }
    set gain_error [expr {abs($slope * $lsb - 1.0) * 100.0}]
    return [list $inl $gain_error]
}

# Largest distance from the quiet codes, the first quiet conversions being references
proc codes::ripple_error {records quiet} {
    if {[llength $records] <= $quiet} {
        error "no disturbed conversion after the $quiet quiet ones"
    }
    set worst 0
    set index 0
    foreach record $records {
        if {[lindex $record 2] eq "none"} {
            error "conversion at [format %.4g [lindex $record 0]] s gave no code"
        }
        if {$index >= $quiet} {
            set reference [lindex $records [expr {$index % $quiet}] 2]
            set worst [expr {max($worst, abs([lindex $record 2] - $reference))}]
        }
        incr index
    }
    return $worst
}

# Longest time from the sample edge to DONE
proc codes::conversion_time {records} {
    set worst 0.0
    foreach record $records {
        set time [lindex $record 3]
        if {$time eq "none"} {
            error "conversion at [format %.4g [lindex $record 0]] s gave no code"
        }
        set worst [expr {max($worst, $time)}]
    }
    return $worst
}

# Print every conversion, then the figures of one kind of bench
# FIRST counts the quiet references of a ripple bench, or the linearity inputs of a dc bench
proc codes::report {mode path vdd expected {first ""}} {
    set records [conversions [read_table $path] $vdd]
    puts "codes: [llength $records] conversions in $path"
    foreach record $records {
        lassign $record sample vd code time
        if {$code eq "none"} {
            puts [format "codes: sample %.4f us, vd %+.5f V, no code" [expr {$sample * 1e6}] $vd]
        } else {
            puts [format "codes: sample %.4f us, vd %+.5f V, code %d, ideal %d, done after %.1f ns" \
                      [expr {$sample * 1e6}] $vd $code [ideal $vd] $time]
        }
    }
    if {[llength $records] != $expected} {
        error "expected $expected conversions, found [llength $records]"
    }
    switch -- $mode {
        function {
            puts [format "error_lsb = %.4f" [function_error $records]]
        }
        dc {
            # the first LINEAR conversions sit at code centres; any after them count only for time
            set linear [expr {$first eq "" ? [llength $records] : $first}]
            if {![string is integer -strict $linear] || $linear < 3 || $linear > [llength $records]} {
                error "linearity needs between 3 and [llength $records] conversions, not '$linear'"
            }
            lassign [linearity [lrange $records 0 [expr {$linear - 1}]]] inl gain_error
            puts [format "inl_lsb = %.4f" $inl]
            puts [format "gain_error_pct = %.4f" $gain_error]
            puts [format "conversion_ns = %.2f" [conversion_time $records]]
        }
        ripple {
            puts [format "error_lsb = %d" [ripple_error $records [expr {$first eq "" ? 2 : $first}]]]
        }
        code {
            lassign [lindex $records end] - vd code time
            if {$code eq "none"} {
                error "the last conversion gave no code"
            }
            puts "code = $code"
            puts "ideal = [ideal $vd]"
            puts [format "conversion_ns = %.1f" $time]
        }
        default {
            error "unknown mode $mode"
        }
    }
}

# Run as a bench's post script: MODE EXPECTED_CONVERSIONS [FIRST]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh codes.tcl function|dc|ripple|code CONVERSIONS ?FIRST?"
        exit 2
    }
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
    if {[catch {codes::report [lindex $argv 0] [file join $directory codes.txt] $vdd {*}[lrange $argv 1 end]} message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
