# Reference recovery from a bench's waveforms

source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval reference {
    variable columns {time clk refp refn ckc}
}

# Departures of the differential reference at the macro's pins from its level at the first
# sample edge, before any conversion has drawn on it: at every later sample edge, and at every
# comparator clock. A departure of dV moves a code by at most 512 dV / Vref LSB, at full scale.
proc reference::recovery {table vdd} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set samples [codes::crossings $times [dict get $table clk] $half fall]
    set clocks [codes::crossings $times [dict get $table ckc] $half rise]
    if {[llength $samples] < 2} {
        error "[llength $samples] sample edges; recovery needs two or more"
    }
    if {[llength $clocks] == 0} {
        error "no comparator clock"
    }
    set quiet [level $table [lindex $samples 0]]
    if {$quiet <= 0} {
        error "the reference reads [format %.4f $quiet] V at the first sample edge"
    }

    set sample_error 0.0
    foreach sample [lrange $samples 1 end] {
        set sample_error [expr {max($sample_error, abs([level $table $sample] - $quiet))}]
    }
    set decision_error 0.0
    foreach clock $clocks {
        if {$clock > [lindex $samples 0]} {
            set decision_error [expr {max($decision_error, abs([level $table $clock] - $quiet))}]
        }
    }
    set error_lsb [expr {512.0 * max($sample_error, $decision_error) / $quiet}]
    return [list $quiet [llength $samples] [llength $clocks] $sample_error $decision_error $error_lsb]
}

proc reference::level {table at} {
    set times [dict get $table time]
    return [expr {[codes::value_at $times [dict get $table refp] $at]
                  - [codes::value_at $times [dict get $table refn] $at]}]
}

proc reference::report {path vdd} {
    variable columns
    lassign [recovery [codes::read_table $path $columns] $vdd] quiet samples clocks sample_error decision_error error_lsb
    puts [format "reference: %.5f V at the first sample edge, %d sample edges, %d comparator clocks" \
              $quiet $samples $clocks]
    puts [format "reference_sample_mv = %.4f" [expr {$sample_error * 1e3}]]
    puts [format "reference_decision_mv = %.4f" [expr {$decision_error * 1e3}]]
    puts [format "reference_error_lsb = %.4f" $error_lsb]
}

# Run as a bench's post script, on reference.txt in the run's folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
    if {[catch {reference::report [file join $directory reference.txt] $vdd} message]} {
        puts stderr "reference: $message"
        exit 1
    }
}
