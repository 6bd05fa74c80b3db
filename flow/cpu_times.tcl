# CPU times of a sign-off run
#
# Writes doc/cpu_time.rst from the ngspice logs of the last whole sign-off run in
# build/signoff: every run's own analysis and netlist-loading times, as its rusage
# report prints them, summed by configuration and bench against the 250-minute budget, and
# each bench's largest peak memory against 4 GB.
# Arguments: the sign-off runs' folder, the page to write, and a line naming the run.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs_folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff]}]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc cpu_time.rst]}]
set run_name [expr {[llength $argv] > 2 ? [lindex $argv 2] : "the sign-off run in $runs_folder"}]
set configurations {adc sampling comparator timer dac_array}
set budget_minutes 250
set memory_bar_mb 4096

# take each macro bench's conversion count from its post script's arguments
set handle [open [file join $root signoff adc.toml] r]
set config [read $handle]
close $handle
set conversions {}
foreach {- bench body} [regexp -all -inline {\[\[bench\]\]\s*\nname = "(\w+)"([^\[]*)} $config] {
    if {[regexp {codes\.tcl \w+ (\d+)} $body - count]} {
        dict set conversions $bench $count
    }
}

# Seconds of ngspice's own time in one log: the last rusage report's analysis and loading times
proc ngspice_seconds {log} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set analysis [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    set loading [regexp -all -inline {Netlist loading time = ([0-9.eE+-]+)} $text]
    if {[llength $analysis] == 0 || [llength $loading] == 0} {
        error "$log has no rusage report"
    }
    set seconds [expr {[lindex $analysis end] + [lindex $loading end]}]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "$log has an unreadable rusage report"
    }
    return $seconds
}

# Peak memory of one run in MB: the rusage report's largest program size
proc ngspice_peak_mb {log} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set sizes [regexp -all -inline {Maximum ngspice program size =\s*(\S+) MB} $text]
    if {[llength $sizes] == 0} {
        error "$log has no program size in its rusage report"
    }
    set peak 0.0
    foreach {- size} $sizes {
        if {![string is double -strict $size] || $size <= 0} {
            error "$log has an unreadable program size '$size'"
        }
        set peak [expr {max($peak, $size)}]
    }
    return $peak
}

# every ngspice run of every configuration, faults included
set rows {}
set total 0.0
set runs 0
set peak_of {}
set largest_peak 0.0
set largest_where ""
foreach name $configurations {
    set folder [file join $runs_folder $name]
    if {![file isdirectory $folder]} {
        puts stderr "cpu_times: no sign-off run of $name in $folder"
        exit 1
    }
    # the decks' logs, the logs of the model's block simulations, which the model bench and the
    # dc bench's model agreement run in a folder blocks/ of their own, and the power bench's
    # parts, each in a folder of its own
    set logs [split [string trim [exec find $folder -name *.log]] "\n"]
    set logs [lmap log $logs {
        expr {[file tail $log] eq "run.log" || [file tail [file dirname $log]] eq "blocks" ? $log : [continue]}
    }]
    if {[llength $logs] == 0} {
        puts stderr "cpu_times: $name has no ngspice log"
        exit 1
    }
    set by_bench {}
    foreach log [lsort $logs] {
        # a deck's log lies at spec/<bench>/<corner>/run.log, in the configuration's own run
        # or in a planted fault's run at faults/<fault>/run/; the run.log of faults/<fault>/
        # is the sign-off command's own report of that fault, not ngspice's. Block
        # simulations lie at spec/<bench>/<corner>/blocks/ or spec/dc/<corner>/model/blocks/,
        # and the power bench's parts at spec/power/<corner>/part<k>/.
        set parts [lrange [file split [string range [file dirname $log] [string length $folder] end]] 1 end]
        set blocks [expr {[lindex $parts end] eq "blocks"}]
        if {$blocks} {
            set parts [lrange $parts 0 end-1]
            if {[lindex $parts end] eq "model" && [lindex $parts end-2] eq "dc"} {
                set parts [lrange $parts 0 end-1]
            }
        }
        if {[llength $parts] == 3 && [lindex $parts 0] eq "spec"} {
            set bench [lindex $parts 1]
        } elseif {!$blocks && [llength $parts] == 4 && [lindex $parts 0] eq "spec" && [regexp {^part\d+$} [lindex $parts 3]]} {
            # a command bench's own runs, one folder a part (the power bench)
            set bench "[lindex $parts 1], its parts"
        } elseif {[llength $parts] == 6 && [lindex $parts 0] eq "faults" && [lrange $parts 2 3] eq {run spec}} {
            set bench "fault [lindex $parts 1]: [lindex $parts 4]"
        } elseif {!$blocks && [llength $parts] == 2 && [lindex $parts 0] eq "faults"} {
            continue
        } else {
            puts stderr "cpu_times: $log is in no known place of a sign-off run"
            exit 1
        }
        if {$blocks} {
            append bench ", block simulations of the model"
        }
        if {[catch {ngspice_seconds $log} seconds]} {
            puts stderr "cpu_times: $seconds"
            exit 1
        }
        if {[catch {ngspice_peak_mb $log} peak]} {
            puts stderr "cpu_times: $peak"
            exit 1
        }
        dict incr runs_of $name,$bench
        dict set peak_of $name,$bench [expr {[dict exists $peak_of $name,$bench] ? max([dict get $peak_of $name,$bench], $peak) : $peak}]
        if {$peak > $largest_peak} {
            set largest_peak $peak
            set largest_where "$name $bench"
        }
        dict set by_bench $bench [expr {[dict exists $by_bench $bench] ? [dict get $by_bench $bench] + $seconds : $seconds}]
        set total [expr {$total + $seconds}]
        incr runs
    }
    dict for {bench seconds} $by_bench {
        set count [expr {$name eq "adc" && [dict exists $conversions $bench] ? [dict get $conversions $bench] * [dict get $runs_of $name,$bench] : "-"}]
        set each [expr {$count ne "-" && $count > 0 ? [format %.2f [expr {$seconds / 60.0 / $count}]] : "-"}]
        set peak [dict get $peak_of $name,$bench]
        lappend rows [list $name $bench [dict get $runs_of $name,$bench] [format %.1f [expr {$seconds / 60.0}]] $count $each [format %.0f $peak]]
        puts [format "cpu_times: %s %s, %d runs, %.1f CPU-minutes, peak %.0f MB" $name $bench [dict get $runs_of $name,$bench] [expr {$seconds / 60.0}] $peak]
    }
}
set total_minutes [expr {$total / 60.0}]
puts [format "cpu_times: %d runs, %.1f CPU-minutes against %d" $runs $total_minutes $budget_minutes]
puts [format "cpu_times: largest peak memory %.0f MB (%s) against %d" $largest_peak $largest_where $memory_bar_mb]

set out [open $output w]
puts $out "CPU time of the sign-off"
puts $out "========================"
puts $out ""
puts $out "Generated by flow/cpu_times.tcl from the ngspice logs of the last whole sign-off run"
puts $out "(make signoff) in build/signoff. Each figure is ngspice's own time from the rusage"
puts $out "report at the end of every run, analysis plus netlist loading, summed over the runs"
puts $out "of a bench at every corner and sample, and over the planted faults' runs; the"
puts $out "block simulations that give the real-number model its parameters are counted under"
puts $out "the bench that runs them. Magic, netgen, KLayout, Icarus, the model's own Verilator"
puts $out "run and OpenROAD are not counted. The peak memory of a bench is the largest, over"
puts $out "its runs, of the 'Maximum ngspice program size' that each run's rusage report prints;"
puts $out "on a test deck of 300 kit transistors it read within 2% of the kernel's peak resident"
puts $out "set size (/usr/bin/time)."
puts $out ""
puts $out "The run summed here: $run_name."
puts $out ""
puts $out [format "The whole sign-off took %.1f CPU-minutes of ngspice in %d runs, against a budget of %d." $total_minutes $runs $budget_minutes]
puts $out [format "The largest peak memory of one run was %.0f MB (%s), against %d MB." $largest_peak $largest_where $memory_bar_mb]
puts $out ""
puts $out ".. list-table::"
puts $out "   :header-rows: 1"
puts $out ""
puts $out "   * - Configuration"
puts $out "     - Bench"
puts $out "     - Runs"
puts $out "     - CPU-minutes"
puts $out "     - Conversions"
puts $out "     - CPU-minutes a conversion"
puts $out "     - Peak memory, MB"
foreach row $rows {
    lassign $row name bench count minutes conversions_run each peak
    puts $out "   * - $name"
    puts $out "     - $bench"
    puts $out "     - $count"
    puts $out "     - $minutes"
    puts $out "     - $conversions_run"
    puts $out "     - $each"
    puts $out "     - $peak"
}
close $out
puts "cpu_times: wrote $output"
