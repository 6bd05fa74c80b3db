# Power figures from the part runs

namespace eval power {}

proc power::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# The printed figures of one run's log: each of the names exactly once, as a finite number
proc power::read_figures {text printed} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value] && $name in $printed} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            if {![finite $value]} {
                error "$name is '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $printed {
        if {![dict exists $figures $name]} {
            error "no $name is printed"
        }
    }
    return $figures
}

# Peak resident memory in MB and CPU seconds from the report of /usr/bin/time -v
proc power::read_usage {text} {
    foreach {key pattern} {
        rss_kb {Maximum resident set size \(kbytes\):\s*(\S+)}
        user_s {User time \(seconds\):\s*(\S+)}
        system_s {System time \(seconds\):\s*(\S+)}
        status {Exit status:\s*(\S+)}
    } {
        if {![regexp $pattern $text - value] || ![finite $value]} {
            error "the time report has no [string map {_ " "} $key]"
        }
        set $key $value
    }
    return [dict create rss_mb [expr {$rss_kb / 1024.0}] cpu_s [expr {$user_s + $system_s}] status $status]
}

# ngspice's own peak program size in MB, from its rusage report
proc power::read_program_size {text} {
    if {![regexp {Maximum ngspice program size =\s*(\S+) MB} $text - size] || ![finite $size]} {
        error "the log has no 'Maximum ngspice program size'"
    }
    return $size
}

# The bench's figures from the moving parts' runs, each {vdd_uw reference_uw part_uw}, and
# the quiet parts', each {part_uw}: VDD less the part in each moving run is the macro's own,
# averaged over those runs, as is the reference; each part's power is added once
proc power::combine {moving quiet} {
    if {[llength $moving] < 1} {
        error "no moving part ran"
    }
    set macro {}
    set references {}
    set switching 0.0
    set leakage 0.0
    set index 0
    foreach run [concat $moving $quiet] {
        incr index
        set names [expr {$index <= [llength $moving] ? {vdd_uw reference_uw part_uw} : {part_uw}}]
        foreach name $names {
            if {![dict exists $run $name]} {
                error "part $index has no $name"
            }
        }
        set part [dict get $run part_uw]
        if {$part < 0} {
            error "part $index draws [format %.4g $part] uW from VDD, less than nothing"
        }
        if {$index > [llength $moving]} {
            set leakage [expr {$leakage + $part}]
            continue
        }
        set vdd [dict get $run vdd_uw]
        if {$part > $vdd} {
            error "part $index draws [format %.4g $part] uW, more than VDD's [format %.4g $vdd] uW"
        }
        lappend macro [expr {$vdd - $part}]
        lappend references [dict get $run reference_uw]
        set switching [expr {$switching + $part}]
    }
    set count [llength $moving]
    set macro_uw [expr {[tcl::mathop::+ {*}$macro] / $count}]
    set reference_uw [expr {[tcl::mathop::+ {*}$references] / $count}]
    set logic_uw [expr {$switching + $leakage}]
    set vdd_uw [expr {$macro_uw + $logic_uw}]
    return [dict create total_uw [expr {$vdd_uw + $reference_uw}] vdd_uw $vdd_uw \
                reference_uw $reference_uw logic_uw $logic_uw moving_uw $switching quiet_uw $leakage \
                macro_uw $macro_uw \
                macro_spread_uw [expr {[tcl::mathfunc::max {*}$macro] - [tcl::mathfunc::min {*}$macro]}] \
                reference_spread_uw [expr {[tcl::mathfunc::max {*}$references] - [tcl::mathfunc::min {*}$references]}]]
}
