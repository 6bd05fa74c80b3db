# The power bench at one corner
#
# Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP and SPICE_USERINIT_DIR set. The synthesised logic
# is cut into parts (flow/logic_parts.tcl): moving parts, whose cells switch while the macro
# converts, and quiet parts, whose every input holds still while the bench's held pins do (the
# map register and what decodes it alone). Each part runs in its own ngspice run as kit cells on
# its own supply, with the rest of the logic as the kit's gate-level Verilog in Icarus: a moving
# part while the macro converts around it (part.sp), whose code must be right; a quiet part
# with the held pins as the bench holds them, for its leakage (quiet.sp). The macro's power is
# VDD's less the part's, averaged over the moving runs, and each part's power is added once.
# Prints the figures, each run's power, code, CPU time and peak memory; exits non-zero when a
# run fails or holds more memory than the bound.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches power power.tcl]
source [file join $root benches codes.tcl]
source [file join $root flow logic_parts.tcl]

namespace eval bench {
    # parts of about 3,000 MOSFETs with the macro and 3,700 without it keep each run near
    # 2.6 GB, under the bound of 4 GB
    variable moving_parts 3
    variable quiet_parts 4
    variable memory_mb 4096
    # the pins that part.sp holds through the window: reset released at 101 ns, the macro's
    # FORCE input tied low, RANGE, TEST and the scan pins low
    variable held RST_N,SCAN_CLK,SCAN_EN,SCAN_IN,RANGE,TEST,FORCE
    variable kit_cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
}

proc bench::fail {message} {
    puts stderr "power: $message"
    exit 1
}

# files are read and written as the logic's parts are (flow/logic_parts.tcl)
proc bench::read_file {path what} {
    if {[catch {parts::read_file $path $what} text]} {
        fail $text
    }
    return $text
}

interp alias {} bench::write_file {} parts::write_file

# The kit's Liberty of the corner's process nearest in temperature, then in supply
proc bench::liberty {process vdd temp} {
    variable kit_cells
    set best ""
    foreach path [glob -nocomplain -directory [file join $kit_cells lib] sky130_fd_sc_hd__${process}_*.lib] {
        if {![regexp {__[a-z]+_(n?)(\d+)C_(\d)v(\d+)\.lib$} [file tail $path] - minus degrees volts hundredths]} {
            continue
        }
        set t [expr {($minus eq "n" ? -1 : 1) * [scan $degrees %d]}]
        set v [expr {$volts + [scan $hundredths %d] / 100.0}]
        set distance [expr {abs($t - $temp) / 25.0 + abs($v - $vdd) / 0.1}]
        if {$best eq "" || $distance < $best_distance} {
            set best $path
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        fail "the kit has no Liberty of process $process"
    }
    return $best
}

# Subcircuit names defined in a netlist, in lower case
proc bench::defined {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        dict set names [string tolower $name] 1
    }
    return $names
}

# Run one part's deck in its folder under /usr/bin/time; returns the printed figures of the
# given names, its CPU time and peak memory
proc bench::run_part {folder deck names} {
    global env
    set here [pwd]
    cd $folder
    set failed [catch {exec /usr/bin/time -v -o time.txt env SPICE_USERINIT_DIR=$env(SPICE_USERINIT_DIR) \
                           ngspice -b $deck >& run.log} message]
    cd $here
    set log [read_file [file join $folder run.log] "ngspice log"]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|simulation\(s\) aborted|timestep too small|unable to open|no such vector|too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname|failed!|singular matrix|time reversal} $line]} {
            fail "ngspice failed in $folder: [string trim $line]"
        }
    }
    if {$failed} {
        fail "ngspice exited with an error in $folder: [string trim $message]"
    }
    if {[catch {
        set figures [power::read_figures $log $names]
        set usage [power::read_usage [read_file [file join $folder time.txt] "time report"]]
        dict set figures program_mb [power::read_program_size $log]
    } message]} {
        fail "$folder: $message"
    }
    if {[dict get $usage status] != 0} {
        fail "ngspice exited with status [dict get $usage status] in $folder"
    }
    return [dict merge $figures $usage]
}

# The instance of the logic in a quiet deck, its nodes named as its ports
proc bench::logic_instance {part_spice} {
    set text [regsub -all {\n\+} [read_file $part_spice part] " "]
    if {![regexp -line {^\.subckt\s+andante_logic\s+(.*)$} $text - ports]} {
        fail "$part_spice has no subcircuit andante_logic"
    }
    set words [concat xlogic $ports andante_logic]
    set lines {}
    for {set index 0} {$index < [llength $words]} {incr index 12} {
        lappend lines "[expr {$index ? "+ " : ""}][join [lrange $words $index [expr {$index + 11}]]]"
    }
    return [join $lines "\n"]
}

proc bench::main {} {
    global env root
    variable moving_parts
    variable quiet_parts
    variable memory_mb
    variable kit_cells
    variable held
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SPICE_USERINIT_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set init [read_file [file join $env(SPICE_USERINIT_DIR) .spiceinit] "ngspice start-up"]
    foreach setting {ngbehavior=hsa max_step=} {
        if {[string first $setting $init] < 0} {
            fail "the start-up file in $env(SPICE_USERINIT_DIR) sets no $setting"
        }
    }
    if {![file executable /usr/bin/time]} {
        fail "no /usr/bin/time to measure each run's memory"
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd $env(SIGNOFF_VDD)

    # the parts, with the loads of the corner's Liberty
    set liberty [liberty $env(SIGNOFF_PROCESS) $vdd $env(SIGNOFF_TEMP)]
    puts "power: boundary loads from [file tail $liberty]"
    set folder [file join $dir parts]
    if {[catch {parts::main [file join $root build synth andante_logic.json] \
                    [file join $kit_cells spice sky130_fd_sc_hd.spice] [file join $kit_cells verilog] \
                    $liberty [file join $root spice andante_logic_cosim.spice] $held \
                    $moving_parts $quiet_parts $folder} message]} {
        fail "the logic's parts failed: $message"
    }
    set summary [read_file [file join $folder parts.txt] "parts summary"]
    set kinds {}
    foreach line [split $summary "\n"] {
        if {[regexp {^part (\d+) (moving|quiet) (\d+) (\d+) } $line - part kind cells mos]} {
            dict set kinds $part $kind
            puts "power: part $part, $kind, $cells cells, $mos MOSFETs"
        }
    }
    if {[dict size $kinds] != $moving_parts + $quiet_parts} {
        fail "the parts summary lists [dict size $kinds] parts, not [expr {$moving_parts + $quiet_parts}]"
    }

    # every cell that the decks instantiate must be in the corner's netlist
    set have [defined [read_file $netlist netlist]]
    set needed {}
    foreach path [glob -directory $folder part*.spice] {
        foreach {- type} [regexp -all -inline -line {^x\S*\s.*\s(sky130_fd_sc_hd__\S+)\s*$} [read_file $path part]] {
            dict set needed [string tolower $type] 1
        }
    }
    set missing {}
    foreach type [dict keys $needed] {
        if {![dict exists $have $type]} {
            lappend missing $type
        }
    }
    if {[llength $missing] > 0} {
        fail "the bench's cell list lacks [join [lsort $missing] {, }]"
    }

    # the macro's harness with the project's root
    set harness [file join $dir harness.spice]
    write_file $harness [string map [list {$ROOT} $root] [read_file [file join $root benches harness.spice] harness]]
    set templates [dict create moving [read_file [file join $root benches power part.sp] "deck template"] \
                       quiet [read_file [file join $root benches power quiet.sp] "deck template"]]

    set moving {}
    set quiet {}
    set worst 0.0
    dict for {part kind} $kinds {
        set work [file join $dir part$part]
        set part_spice [file join $folder part$part.spice]
        file mkdir $work
        write_file [file join $work run.sp] [string map [list @PART@ $part @HEADER@ $header \
            @NETLIST@ $netlist @PART_SPICE@ $part_spice @HARNESS@ $harness \
            @WRITE_CODES@ [file join $root benches write_codes.spice] \
            @LOGIC@ [logic_instance $part_spice]] [dict get $templates $kind]]
        if {$kind eq "quiet"} {
            set figures [run_part $work run.sp {part_uw}]
            puts [format "power: part %d, quiet: %.4f uW, %.1f CPU-s, peak resident %.0f MB (ngspice: program %.0f MB)" \
                      $part [dict get $figures part_uw] [dict get $figures cpu_s] [dict get $figures rss_mb] \
                      [dict get $figures program_mb]]
            dict set figures part $part
            lappend quiet $figures
            continue
        }
        set figures [run_part $work run.sp {vdd_uw reference_uw part_uw}]
        if {[catch {
            set records [codes::conversions [codes::read_table [file join $work codes.txt]] $vdd]
            if {[llength $records] != 1} {
                error "[llength $records] conversions, not 1"
            }
            set error [codes::function_error $records]
        } message]} {
            fail "part $part's conversion: $message"
        }
        lassign [lindex $records 0] - vd code time
        set worst [expr {max($worst, $error)}]
        puts [format "power: part %d, moving: %.3f uW of %.3f uW from VDD, reference %.3f uW, code %d for ideal %d, done after %.1f ns, %.1f CPU-s, peak resident %.0f MB (ngspice: program %.0f MB)" \
                  $part [dict get $figures part_uw] [dict get $figures vdd_uw] [dict get $figures reference_uw] \
                  $code [codes::ideal $vd] $time [dict get $figures cpu_s] [dict get $figures rss_mb] \
                  [dict get $figures program_mb]]
        dict set figures part $part
        lappend moving $figures
    }

    if {[catch {power::combine $moving $quiet} result]} {
        fail $result
    }
    foreach name {total_uw vdd_uw reference_uw logic_uw moving_uw quiet_uw macro_uw macro_spread_uw reference_spread_uw} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    puts [format "error_lsb = %.4f" $worst]
    set cpu 0.0
    set peak 0.0
    foreach run [concat $moving $quiet] {
        set part [dict get $run part]
        puts [format "part%d_uw = %.4f" $part [dict get $run part_uw]]
        puts [format "part%d_cpu_s = %.1f" $part [dict get $run cpu_s]]
        puts [format "part%d_rss_mb = %.0f" $part [dict get $run rss_mb]]
        puts [format "part%d_program_mb = %.0f" $part [dict get $run program_mb]]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        set peak [expr {max($peak, [dict get $run rss_mb])}]
    }
    puts [format "cpu_min = %.2f" [expr {$cpu / 60.0}]]
    puts [format "peak_rss_mb = %.0f" $peak]
    if {$peak >= $memory_mb} {
        fail [format "a run held %.0f MB, over the bound of %d MB" $peak $memory_mb]
    }
}

bench::main
