# Block parameters of the real-number model
#
# tclsh blocks.tcl OUTDIR ?HEADER NETLIST?
#
# Simulates, at one corner, the blocks that give the real-number model its parameters. Every
# deck includes the corner's HEADER (models, temperature, vdd and vref) and the NETLIST of the
# cells, two files that default to those that signoff names in SIGNOFF_HEADER and
# SIGNOFF_NETLIST. The decks, their logs and OUTDIR/parameters.txt are written in OUTDIR:
#   weights     both sides' arrays with their top plates held at 0.6 V: the charge of each
#               unit's step from VREFN to VREFP, and of each ladder code against code 0
#   parasitic   the P side's floating top plate with its switch and the comparator: the top
#               plate's step under 32 units gives the capacitance beside the array
#   comparator  the preamplifier loaded by the latch: offset, low-frequency gain and noise
#   unit_sigma  128 separate unit capacitors under the kit's mismatch

namespace eval blocks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable units 63
    variable codes 16
    # unit steps each 20 ns; ladder steps 40 ns, since the ladder settles with a 4 ns tail
    variable first_ns 20
    variable unit_step_ns 20
    variable code_step_ns 40
    # charges are read 1 ns before the next edge, and compared with 2 ns earlier
    variable lead_ns 1
    variable settle_ns 2
    # a settled step moves by under 5e-4 of a unit's charge (0.008 LSB) in those 2 ns. What
    # still moves is the reference recovering through its package: the held top plate sees
    # it as charge from every unit already at VREFP, so it grows with the step's index, to
    # 2.1e-4 of a unit at ss_cold for the last units (1e-4 was the first bound, which
    # ss_cold missed)
    variable settle_share 5e-4
    # one step of all units returns the units' summed charge within 0.1%
    variable sum_tolerance 1e-3
    # the kit's MIM mismatch gives about 0.09% for a 5 x 5 um unit: a spread outside half
    # to twice that shows that the mismatch switch did not act
    variable sigma_low_pct 0.045
    variable sigma_high_pct 0.18
    variable mismatch_units 128
    # the array's ports, read from dac_side's schematic array
    variable array_ports {}
    # cells that each deck instantiates
    variable needs {
        weights {dac_array reference_ladder reference_decap sky130_fd_sc_hd__buf_1}
        parasitic {dac_array reference_ladder reference_decap bootstrap_switch preamp
            double_tail_latch bias sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2}
        comparator {preamp double_tail_latch bias sky130_fd_sc_hd__buf_1}
        unit_sigma {dac_array}
    }
}

proc blocks::read_file {path what} {
    if {![file exists $path]} {
        error "no $what file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "the $what file $path is not a readable file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "the $what file $path is empty"
    }
    return $text
}

proc blocks::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc blocks::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Lines of a SPICE text with continuations joined and comments dropped
proc blocks::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Every subcircuit of a netlist: name in lower case -> {ports cards}
proc blocks::subcircuits {text path} {
    set found {}
    set inside ""
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "$path: .subckt [lindex $words 1] starts inside .subckt $inside"
            }
            if {[llength $words] < 2} {
                error "$path: a .subckt line has no name"
            }
            set inside [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend ports $word
            }
            set body {}
        } elseif {$first eq ".ends"} {
            if {$inside eq ""} {
                error "$path: .ends outside any .subckt"
            }
            # ngspice keeps the first of two definitions
            if {![dict exists $found $inside]} {
                dict set found $inside [list $ports $body]
            }
            set inside ""
        } elseif {$inside ne ""} {
            lappend body $card
        }
    }
    if {$inside ne ""} {
        error "$path: .subckt $inside has no .ends"
    }
    return $found
}

# The text of one subcircuit of a file, from its .subckt line to its .ends line
proc blocks::subcircuit_text {text name path} {
    set kept {}
    foreach line [split $text "\n"] {
        if {[llength $kept] == 0} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                lappend kept $line
            }
        } else {
            lappend kept $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                return [join $kept "\n"]
            }
        }
    }
    error "$path has no whole .subckt $name"
}

# Check a header: it must set what the decks read, and the kit's mismatch switch once
proc blocks::check_header {path} {
    set text [read_file $path header]
    foreach {pattern what} {
        {(?mi)^\.param\s+vdd\s*=} ".param vdd"
        {(?mi)^\.param\s+vref\s*=} ".param vref"
        {(?mi)^\.temp\s} ".temp"
    } {
        if {![regexp $pattern $text]} {
            error "the header $path sets no $what: give a corner's header (models, .temp, vdd and vref)"
        }
    }
    set switches [regexp -all -inline {(?mi)^\.param\s+mc_mm_switch\s*=\s*\S+} $text]
    if {[llength $switches] != 1} {
        error "the header $path has [llength $switches] lines .param MC_MM_SWITCH, not one, so the kit's mismatch can't be switched on"
    }
    return $text
}

# Check a netlist for the subcircuits that the decks need, with the array's ports
proc blocks::check_netlist {path needed} {
    variable array_ports
    set text [read_file $path netlist]
    set found [subcircuits $text $path]
    foreach name $needed {
        if {![dict exists $found [string tolower $name]]} {
            error "the netlist $path defines no .subckt $name"
        }
    }
    if {"dac_array" in $needed} {
        set ports [lindex [dict get $found dac_array] 0]
        if {[string tolower $ports] ne [string tolower $array_ports]} {
            error "the dac_array of the netlist $path has [llength $ports] ports that are not dac_side's: $ports"
        }
    }
    return $found
}

# dac_side_p and dac_side_n without dac_side's schematic array, which the netlist replaces
proc blocks::write_sides {outdir} {
    variable root
    variable array_ports
    set path [file join $root spice dac_side.spice]
    set text [read_file $path "DAC side"]
    set found [subcircuits $text $path]
    set array_ports [lindex [dict get $found dac_array] 0]
    set sides "* dac_side_p and dac_side_n, the DAC sides around the netlist's dac_array\n\n"
    foreach name {dac_side_p dac_side_n} {
        append sides [subcircuit_text $text $name $path] "\n\n"
    }
    set out [file join $outdir dac_side.spice]
    write_file $out $sides
    return $out
}

# A piecewise-linear source from a start level and {time_ns level} changes, 0.2 ns edges
proc blocks::pwl {start changes} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        lappend points ${time}n $level [expr {$time + 0.2}]n $next
        set level $next
    }
    return "pwl([join $points " "])"
}

# Supply and reference pins fed through the package, as the DAC side benches feed them
proc blocks::supplies {} {
    return [join {
        "* feed the supply and reference pins through the package"
        "vdd_source vdd_ideal 0 {vdd}"
        "rvdd vdd_ideal vdd_package 0.5"
        "lvdd vdd_package vdd 1n"
        "vrefp_source vrefp_ideal 0 {vref}"
        "rrefp vrefp_ideal vrefp_package 10"
        "lrefp vrefp_package vrefp 2n"
        "vrefn_source vrefn_ideal 0 0"
        "rrefn vrefn_ideal vrefn_package 10"
        "lrefn vrefn_package vrefn 2n"
        "xdecap vrefp vrefn 0 reference_decap"
    } "\n"]
}

# Edge times of the weights deck in ns: step 0 to 62 move units 0 to 62, steps 63 to 77
# move the ladder code to 1 to 15, step 78 moves every unit back; the run ends one unit
# step after it
proc blocks::step_times {} {
    variable units
    variable codes
    variable first_ns
    variable unit_step_ns
    variable code_step_ns
    set times {}
    set time $first_ns
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend times $time
        incr time $unit_step_ns
    }
    for {set code 1} {$code < $codes} {incr code} {
        lappend times $time
        incr time $code_step_ns
    }
    lappend times $time [expr {$time + $unit_step_ns}]
    return $times
}

# The weights deck: both sides, top plates held, one unit or ladder code stepping at a time
proc blocks::weights_deck {header netlist sides} {
    variable units
    variable codes
    set times [step_times]
    set all [lindex $times end-1]
    set stop [lindex $times end]

    set lines [list "DAC side weights, the charge of each unit and ladder code on the held top plates" ""]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ".include \"$sides\"" ""
    lappend lines [supplies] ""

    lappend lines "* hold both top plates at the comparator's common mode and integrate the current"
    lappend lines "* of each holding source on 1 pF, so that the node's volts are picocoulombs: the"
    lappend lines "* integrator takes each time step as the array's charges do, and its 1 Tohm DC"
    lappend lines "* path loses a millionth of its charge over the run"
    foreach side {p n} {
        lappend lines "vtop_$side top_$side 0 0.6"
        lappend lines "fcharge_$side 0 charge_$side vtop_$side 1"
        lappend lines "ccharge_$side charge_$side 0 1p"
        lappend lines "rcharge_$side charge_$side 0 1e12"
    }
    lappend lines ""

    lappend lines "* step unit k of both sides from VREFN to VREFP at its own time, and every unit"
    lappend lines "* back at $all ns, each line through its own kit cell"
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend lines "vunit${unit}_source unit${unit}_ideal 0 [pwl {{vdd}} [list [lindex $times $unit] 0 $all {{vdd}}]]"
        lappend lines "xunit_p$unit unit${unit}_ideal 0 0 vdd vdd up$unit sky130_fd_sc_hd__buf_1"
        lappend lines "xunit_n$unit unit${unit}_ideal 0 0 vdd vdd un$unit sky130_fd_sc_hd__buf_1"
    }
    lappend lines ""

    lappend lines "* count the ladder code C\[3:0\] of both sides up from 0 to [expr {$codes - 1}], each bit"
    lappend lines "* through its own kit cell"
    for {set bit 0} {$bit < 4} {incr bit} {
        set changes {}
        for {set code 1} {$code < $codes} {incr code} {
            set before [expr {(($code - 1) >> $bit) & 1}]
            set after [expr {($code >> $bit) & 1}]
            if {$before != $after} {
                lappend changes [lindex $times [expr {$units + $code - 1}]] [expr {$after ? "{vdd}" : 0}]
            }
        }
        lappend lines "vcode${bit}_source code${bit}_ideal 0 [pwl 0 $changes]"
        lappend lines "xcode_p$bit code${bit}_ideal 0 0 vdd vdd cp$bit sky130_fd_sc_hd__buf_1"
        lappend lines "xcode_n$bit code${bit}_ideal 0 0 vdd vdd cn$bit sky130_fd_sc_hd__buf_1"
    }
    lappend lines ""

    set lines_p {}
    set lines_n {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend lines_p up$unit
        lappend lines_n un$unit
    }
    lappend lines "xside_p top_p $lines_p cp0 cp1 cp2 cp3 vrefp vrefn vdd 0 dac_side_p"
    lappend lines "xside_n top_n $lines_n cn0 cn1 cn2 cn3 vrefp vrefn vdd 0 dac_side_n" ""

    # the integrator makes the charges exact at any step, so 5 ns steps are allowed
    lappend lines ".tran 1n ${stop}n 0 5n" ""
    lappend lines ".control" "set num_threads=1" "set numdgt=12"
    lappend lines "save charge_p charge_n vrefp vrefn xside_p.l1 xside_n.l15" "run" ""
    lappend lines "* write the charges, the reference and the ladder's end taps on a 1 ns grid"
    lappend lines "linearize charge_p charge_n vrefp vrefn xside_p.l1 xside_n.l15"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata weights.txt v(charge_p) v(charge_n) v(vrefp) v(vrefn) v(xside_p.l1) v(xside_n.l15)"
    lappend lines "" "* report the simulator's own time" "rusage all" ".endc" ".end"
    return [join $lines "\n"]
}

# The parasitic deck: the P side's top plate sampled at 0.6 V, then floating, stepped by
# units 0 to 31 from about 0.3 to 0.9 V
proc blocks::parasitic_deck {header netlist sides comparator} {
    variable units
    set lines [list "Top-plate parasitic of the P side, switch and comparator on the floating top plate" ""]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ".include \"$sides\"" ".include \"$comparator\"" ""
    lappend lines [supplies] ""

    lappend lines "* sample the top plate at 0.6 V through 100 ohm, opening the switch at 100 ns"
    lappend lines "vin_source vin_ideal 0 0.6" "rin vin_ideal vin 100"
    lappend lines "vtrack_source track_ideal 0 [pwl {{vdd}} {100 0}]"
    lappend lines "xtrack_buffer track_ideal 0 0 vdd vdd track sky130_fd_sc_hd__buf_2"
    lappend lines "cwire_track track 0 15f"
    lappend lines "xswitch vin top track vdd 0 bootstrap_switch" ""

    lappend lines "* at 150 ns move units 32 to 47 from VREFP to VREFN, taking the top plate to about"
    lappend lines "* 0.3 V, and at 250 ns units 0 to 31 from VREFN to VREFP, to about 0.9 V; the other"
    lappend lines "* units stay at VREFN and the ladder code at 0"
    lappend lines "vlow_source low_ideal 0 [pwl 0 {150 {vdd}}]"
    lappend lines "vgroup_source group_ideal 0 [pwl {{vdd}} {250 0}]"
    set unit_lines {}
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$unit < 32} {
            lappend lines "xgroup_buffer$unit group_ideal 0 0 vdd vdd u$unit sky130_fd_sc_hd__buf_1"
            lappend unit_lines u$unit
        } elseif {$unit < 48} {
            lappend lines "xlow_buffer$unit low_ideal 0 0 vdd vdd u$unit sky130_fd_sc_hd__buf_1"
            lappend unit_lines u$unit
        } else {
            lappend unit_lines vdd
        }
    }
    lappend lines "xside top $unit_lines 0 0 0 0 vrefp vrefn vdd 0 dac_side_p" ""

    lappend lines "* load the top plate with the comparator, latch in reset, preamp tail from the bias"
    lappend lines "* cell; its N input mirrors the top plate about 0.6 V, as the N side moves"
    lappend lines "vcm cm 0 0.6" "emirror mirror cm top cm -1"
    lappend lines "xbias vbp vbn vdd 0 bias" "cwire_vbp vbp 0 15f"
    lappend lines "xckc_driver 0 0 0 vdd vdd ckc sky130_fd_sc_hd__buf_1"
    lappend lines "xcomparator top mirror ckc dec ready vbp vdd 0 comparator"
    lappend lines "xdec_load dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_1"
    lappend lines "xready_load ready 0 0 vdd vdd ready_l sky130_fd_sc_hd__buf_1"
    lappend lines ".nodeset v(dec)=0" ""

    lappend lines ".tran 1n 350n 0 1n" ""
    lappend lines ".control" "set num_threads=1" "set numdgt=12"
    lappend lines "save top vrefp vrefn" "run" ""
    lappend lines "* write the top plate and the reference on a 1 ns grid"
    lappend lines "linearize top vrefp vrefn"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata parasitic.txt v(top) v(vrefp) v(vrefn)"
    lappend lines "" "* report the simulator's own time" "rusage all" ".endc" ".end"
    return [join $lines "\n"]
}

# The comparator deck: offset, gain and noise of the preamplifier loaded by the latch, its
# inputs coupled through MIMs the size of 64 units as in the noise bench
proc blocks::comparator_deck {header netlist comparator} {
    set lines [list "Comparator offset, gain and input-referred noise, the preamplifier loaded by the latch" ""]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ".include \"$comparator\"" ""
    lappend lines "vdd vdd 0 {vdd}" "xbias vbp vbn vdd 0 bias" ""
    lappend lines "* hold the latch in reset through a kit cell"
    lappend lines "xckc_driver 0 0 0 vdd vdd ckc sky130_fd_sc_hd__buf_1" ""
    lappend lines "* drive the inputs through the MIMs and bias them at 0.6 V with noiseless"
    lappend lines "* resistors, since the top plates have no resistive path in a conversion"
    lappend lines "vsp drive_p 0 dc 0 ac 0.5" "vsn drive_n 0 dc 0 ac 0.5 180"
    lappend lines "xcp drive_p inp sky130_fd_pr__cap_mim_m3_1 w=41 l=41"
    lappend lines "xcn drive_n inn sky130_fd_pr__cap_mim_m3_1 w=41 l=41"
    lappend lines "vcm cm 0 0.6" "rbp cm inp 1g noisy=0" "rbn cm inn 1g noisy=0" ""
    lappend lines "xcmp inp inn ckc dec ready vbp vdd 0 comparator"
    lappend lines "xdec_load dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_1"
    lappend lines "xready_load ready 0 0 vdd vdd ready_l sky130_fd_sc_hd__buf_1"
    lappend lines ".nodeset v(dec)=0" ""
    lappend lines ".control" "set num_threads=1" "set numdgt=12"
    lappend lines "* KLU breaks .noise, so take SPARSE" "option sparse"
    lappend lines "save inp inn xcmp.pre_p xcmp.pre_n" ""
    lappend lines "* differential output at zero differential input, and the gain at 100 kHz"
    lappend lines "op"
    lappend lines "let offset_output_v = v(xcmp.pre_p) - v(xcmp.pre_n)"
    lappend lines "let input_cm_v = (v(inp) + v(inn)) / 2"
    lappend lines "print offset_output_v input_cm_v"
    lappend lines "ac lin 1 100k 100k"
    lappend lines "let preamp_gain = real((v(xcmp.pre_p) - v(xcmp.pre_n)) / (v(inp) - v(inn)))"
    lappend lines "print preamp_gain" ""
    lappend lines "* integrate the output noise from 1 kHz to 10 GHz, with no save list in force"
    lappend lines "delete all"
    lappend lines "noise v(xcmp.pre_p, xcmp.pre_n) vsp dec 20 1k 10g"
    lappend lines "setplot noise2"
    lappend lines "let output_noise_v = onoise_total"
    lappend lines "print output_noise_v"
    lappend lines "" "* report the simulator's own time" "rusage all" ".endc" ".end"
    return [join $lines "\n"]
}

# The unit capacitor of the netlist's array: the MIM instance that every unit and the
# ladder unit put on TOP, in dac_array or in the dac_unit under it
proc blocks::unit_capacitor {found} {
    set sizes {}
    foreach name {dac_array dac_unit} {
        if {![dict exists $found $name]} {
            continue
        }
        foreach card [lindex [dict get $found $name] 1] {
            set words [regexp -all -inline {\S+} $card]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set index [lsearch -regexp $words {(?i)^sky130_fd_pr__cap_mim_m\d_\d$}]
            if {$index < 0 || [string toupper [lindex $words 1]] ne "TOP"} {
                continue
            }
            set size [dict create model [string tolower [lindex $words $index]]]
            foreach word [lrange $words [expr {$index + 1}] end] {
                if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                    dict set size [string tolower $key] $value
                }
            }
            foreach key {m mf mult} {
                if {[dict exists $size $key] && [dict get $size $key] != 1} {
                    error "a unit capacitor of $name has $key=[dict get $size $key]: $card"
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "a unit capacitor of $name has no w and l: $card"
            }
            lappend sizes "[dict get $size model] w=[dict get $size w] l=[dict get $size l]"
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "the netlist's array has [llength $sizes] sizes of MIM on TOP, not one: $sizes"
    }
    return [lindex $sizes 0]
}

# A copy of the header with the kit's mismatch switched on and the given seed
proc blocks::mismatch_header {header outdir seed} {
    set text [check_header $header]
    regsub -all {(?mi)^(\.param\s+mc_mm_switch\s*=\s*)\S+} $text {\11} text
    if {[regsub -all {(?mi)^(\.option\s.*\mseed\s*=\s*)\d+} $text "\\1$seed" text] == 0} {
        append text "\n.option seed=$seed\n"
    }
    set path [file join $outdir header_mismatch.spice]
    write_file $path "* $header with the kit's mismatch switched on, seed $seed\n$text"
    return $path
}

# The unit sigma deck: 128 separate unit capacitors, each its own mismatch draw, driven at
# 1 MHz through a sense source each
proc blocks::sigma_deck {header netlist capacitor} {
    variable mismatch_units
    set lines [list "Unit capacitance spread under the kit's mismatch, $mismatch_units separate units" ""]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "vdrive drive_source 0 dc 0.6 ac 1" "rdrive drive_source drive 100" ""
    lappend lines "* each unit the array's own MIM, drawn alone"
    for {set unit 0} {$unit < $mismatch_units} {incr unit} {
        lappend lines "vsense$unit drive top$unit 0" "xunit$unit top$unit 0 $capacitor"
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=12"
    lappend lines "ac lin 1 1meg 1meg"
    lappend lines "* each unit's capacitance from its current and the drive"
    for {set unit 0} {$unit < $mismatch_units} {incr unit} {
        lappend lines "let cap$unit = mag(i(vsense$unit)) / (2 * pi * 1e6 * mag(v(drive)))"
        lappend lines "print cap$unit"
    }
    lappend lines "" "* report the simulator's own time" "rusage all" ".endc" ".end"
    return [join $lines "\n"]
}

# The folder of ngspice's start-up file: signoff's, which SPICE_USERINIT_DIR names, or
# else one written in OUTDIR. The kit's models need ngbehavior hsa: without it the
# preamplifier's gain reads 3% low and the netlist takes ten times as long to expand.
proc blocks::startup {outdir} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)] && $env(SPICE_USERINIT_DIR) ne ""} {
        set path [file join $env(SPICE_USERINIT_DIR) .spiceinit]
        if {![regexp {(?m)^\s*set\s+ngbehavior\s*=\s*hsa\M} [read_file $path "ngspice start-up"]]} {
            error "the start-up file $path does not set ngbehavior=hsa, which the kit's models need"
        }
        return $env(SPICE_USERINIT_DIR)
    }
    set folder [file join $outdir startup]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    return $folder
}

# Run one deck in OUTDIR and check its log; returns the log's text and ngspice's times
proc blocks::run_deck {outdir name text} {
    set deck [file join $outdir $name.sp]
    set log [file join $outdir $name.log]
    write_file $deck "$text\n"
    file delete $log
    set startup [startup $outdir]
    set here [pwd]
    cd $outdir
    set failed [catch {exec env SPICE_USERINIT_DIR=$startup ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {![file exists $log]} {
        error "ngspice left no log of the $name deck: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|simulation\(s\) aborted|timestep too small|unable to open|no such vector|too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname|failed!|singular matrix} $line]} {
            error "ngspice failed in the $name deck: [string trim $line]; see $log"
        }
    }
    if {$failed} {
        error "ngspice exited with an error in the $name deck: [string trim $message]; see $log"
    }

    # ngspice's own times: the analyses, and loading, expanding and parsing the netlist
    set times {}
    foreach {key pattern} {
        analysis {Total analysis time \(seconds\) = (\S+)}
        loading {Netlist loading time = (\S+)}
        expansion {Subckt and Param expansion time = (\S+)}
        parsing {Netlist parsing time = (\S+)}
    } {
        if {![regexp $pattern $output - seconds] || ![finite $seconds]} {
            error "the $name deck printed no rusage report; see $log"
        }
        dict set times $key $seconds
    }
    return [list $output $times]
}

# The values that a deck printed as 'name = number', each once
proc blocks::printed {output names name log} {
    set values {}
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - key value]} {
            set key [string tolower $key]
            if {$key in $names} {
                if {[dict exists $values $key]} {
                    error "the $name deck printed $key twice; see $log"
                }
                if {![finite $value]} {
                    error "the $name deck's $key is '$value', not a number; see $log"
                }
                dict set values $key $value
            }
        }
    }
    set missing {}
    foreach key $names {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        error "the $name deck printed no [join [lrange $missing 0 3] ", "][expr {[llength $missing] > 4 ? " and [expr {[llength $missing] - 4}] more" : ""}]; see $log"
    }
    return $values
}

# A table that wrdata wrote on a 1 ns grid: column name -> values by whole nanosecond
proc blocks::read_grid {path columns} {
    set text [read_file $path "waveform"]
    set lines [split [string trim $text] "\n"]
    set names [string tolower [lindex $lines 0]]
    if {[llength $names] != [llength $columns] + 1 || [lindex $names 0] ne "time"} {
        error "$path has the columns {$names}, not time and {$columns}"
    }
    set table {}
    set row 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "line [expr {$row + 2}] of $path has [llength $line] fields, not [llength $names]"
        }
        foreach value $line {
            if {![finite $value]} {
                error "line [expr {$row + 2}] of $path: '$value' is not a number"
            }
        }
        if {abs([lindex $line 0] - $row * 1e-9) > 1e-15} {
            error "line [expr {$row + 2}] of $path is at [lindex $line 0] s, not at $row ns"
        }
        foreach name $columns value [lrange $line 1 end] {
            dict lappend table $name $value
        }
        incr row
    }
    return $table
}

proc blocks::at {table column ns} {
    set values [dict get $table $column]
    if {$ns < 0 || $ns >= [llength $values]} {
        error "the table has no $column at $ns ns"
    }
    return [lindex $values $ns]
}

# Unit capacitances in fF, ladder charges in fC and the checks of the weights deck
proc blocks::weights {table} {
    variable units
    variable codes
    variable lead_ns
    variable settle_ns
    variable settle_share
    variable sum_tolerance
    set times [step_times]
    set quiet [expr {[lindex $times 0] - $lead_ns}]
    set vrefp [at $table vrefp $quiet]
    set vrefn [at $table vrefn $quiet]
    set vref [expr {$vrefp - $vrefn}]
    if {$vref <= 0} {
        error "the weights deck's reference reads $vref V"
    }
    set result [dict create vref_v $vref]
    foreach side {p n} {
        set label [string toupper $side]

        # each step's charge between settled readings, in fC
        set charges {}
        set worst 0.0
        for {set step 0} {$step < [llength $times] - 1} {incr step} {
            set before [at $table charge_$side [expr {[lindex $times $step] - $lead_ns}]]
            set end [expr {[lindex $times [expr {$step + 1}]] - $lead_ns}]
            set after [at $table charge_$side $end]
            set earlier [at $table charge_$side [expr {$end - $settle_ns}]]
            lappend charges [expr {($after - $before) * 1e3}]
            set drift [expr {abs($after - $earlier) * 1e3}]
            if {$drift > $worst} {
                set worst $drift
            }
        }

        set sum 0.0
        for {set unit 0} {$unit < $units} {incr unit} {
            set charge [lindex $charges $unit]
            if {$charge <= 0} {
                error "unit $unit of the $label side gave $charge fC, not a positive charge"
            }
            dict set result unit_${label}_$unit [expr {$charge / $vref}]
            set sum [expr {$sum + $charge}]
        }
        set mean [expr {$sum / $units}]
        if {$worst > $settle_share * $mean} {
            error [format "a step of the $label side still moved %.4f fC in its last $settle_ns ns, over %.4f fC" $worst [expr {$settle_share * $mean}]]
        }
        dict set result settle_fc_$label $worst

        # one step of all units back to VREFN returns their summed charge
        set all [lindex $charges end]
        set error_share [expr {($sum + $all) / $sum}]
        if {abs($error_share) > $sum_tolerance} {
            error [format "the $label side's unit charges sum to %.6g fC, but one step of all units gave %.6g fC" $sum [expr {-$all}]]
        }
        dict set result sum_error_$label $error_share

        # ladder charges relative to code 0, and the capacitance over the whole span
        set charge 0.0
        dict set result ladder_${label}_0 0.0
        for {set code 1} {$code < $codes} {incr code} {
            set charge [expr {$charge + [lindex $charges [expr {$units + $code - 1}]]}]
            dict set result ladder_${label}_$code $charge
        }
        # P code 0 selects L1 and code 15 VREFP; N code 0 selects VREFN and code 15 L15
        if {$side eq "p"} {
            set span [expr {$vrefp - [at $table tap_p $quiet]}]
        } else {
            set span [expr {[at $table tap_n $quiet] - $vrefn}]
        }
        if {$span <= 0} {
            error "the $label ladder spans $span V"
        }
        dict set result ladder_${label}_cap_ff [expr {$charge / $span}]
        dict set result ladder_${label}_span_v $span
    }
    return $result
}

# The top-plate parasitic from the parasitic deck's table and the P side's weights
proc blocks::parasitic {table weights} {
    variable units
    set before [at $table top 245]
    set after [at $table top 345]
    foreach {ns earlier} {245 240 345 340} {
        set drift [expr {abs([at $table top $ns] - [at $table top $earlier])}]
        if {$drift > 1e-5} {
            error [format "the floating top plate moved %.3g V from $earlier to $ns ns, so it is not settled or it leaks" $drift]
        }
    }
    set step [expr {$after - $before}]
    if {$step <= 0} {
        error "the top plate stepped by $step V under units 0 to 31"
    }
    set vref [expr {([at $table vrefp 245] - [at $table vrefn 245] + [at $table vrefp 345] - [at $table vrefn 345]) / 2}]

    # charge of units 0 to 31 at this deck's reference, and the array's capacitance
    set moved 0.0
    set array [dict get $weights ladder_P_cap_ff]
    for {set unit 0} {$unit < $units} {incr unit} {
        set capacitance [dict get $weights unit_P_$unit]
        if {$unit < 32} {
            set moved [expr {$moved + $capacitance}]
        }
        set array [expr {$array + $capacitance}]
    }
    set total [expr {$moved * $vref / $step}]
    return [dict create parasitic_ff [expr {$total - $array}] parasitic_top_v [expr {($before + $after) / 2}] \
                parasitic_from_v $before parasitic_to_v $after parasitic_vref_v $vref array_ff $array]
}

# Unit sigma in percent of the mean, from the printed capacitances
proc blocks::sigma {values} {
    variable mismatch_units
    variable sigma_low_pct
    variable sigma_high_pct
    set sum 0.0
    for {set unit 0} {$unit < $mismatch_units} {incr unit} {
        set sum [expr {$sum + [dict get $values cap$unit]}]
    }
    set mean [expr {$sum / $mismatch_units}]
    if {$mean <= 0} {
        error "the unit sigma deck's units have a mean of $mean F"
    }
    set squares 0.0
    for {set unit 0} {$unit < $mismatch_units} {incr unit} {
        set squares [expr {$squares + ([dict get $values cap$unit] - $mean) ** 2}]
    }
    set sigma_pct [expr {100 * sqrt($squares / ($mismatch_units - 1)) / $mean}]
    if {$sigma_pct < $sigma_low_pct || $sigma_pct > $sigma_high_pct} {
        error [format "the units spread by %.4f%%, outside %.3f to %.3f%%: the kit's mismatch did not act as switched on" $sigma_pct $sigma_low_pct $sigma_high_pct]
    }
    return [dict create unit_sigma_pct $sigma_pct unit_sigma_mean_ff [expr {$mean * 1e15}]]
}

# Run the weights deck: its parameters and times
proc blocks::run_weights {outdir header netlist sides} {
    lassign [run_deck $outdir weights [weights_deck $header $netlist $sides]] - times
    set table [read_grid [file join $outdir weights.txt] {charge_p charge_n vrefp vrefn tap_p tap_n}]
    return [list [weights $table] $times]
}

proc blocks::run_parasitic {outdir header netlist sides comparator weights} {
    lassign [run_deck $outdir parasitic [parasitic_deck $header $netlist $sides $comparator]] - times
    set table [read_grid [file join $outdir parasitic.txt] {top vrefp vrefn}]
    return [list [parasitic $table $weights] $times]
}

proc blocks::run_comparator {outdir header netlist comparator} {
    lassign [run_deck $outdir comparator [comparator_deck $header $netlist $comparator]] output times
    set values [printed $output {offset_output_v input_cm_v preamp_gain output_noise_v} comparator [file join $outdir comparator.log]]
    set gain [dict get $values preamp_gain]
    if {$gain <= 1} {
        error "the preamplifier's gain reads $gain"
    }
    if {abs([dict get $values input_cm_v] - 0.6) > 1e-3} {
        error "the comparator's inputs sat at [dict get $values input_cm_v] V, not at 0.6 V"
    }
    # the comparator decides as if its input were VINP - VINN + comparator_offset_v
    return [list [dict create comparator_gain $gain \
                      comparator_offset_v [expr {[dict get $values offset_output_v] / $gain}] \
                      comparator_noise_v [expr {[dict get $values output_noise_v] / $gain}]] $times]
}

proc blocks::run_sigma {outdir header netlist found seed} {
    variable mismatch_units
    set mismatch [mismatch_header $header $outdir $seed]
    set deck [sigma_deck $mismatch $netlist [unit_capacitor $found]]
    lassign [run_deck $outdir unit_sigma $deck] output times
    set names {}
    for {set unit 0} {$unit < $mismatch_units} {incr unit} {
        lappend names cap$unit
    }
    set values [printed $output $names unit_sigma [file join $outdir unit_sigma.log]]
    return [list [sigma $values] $times]
}

# The corner's name: SIGNOFF_CORNER, or the header's first line ('* tt', '* run at tt, ...')
proc blocks::corner_name {header} {
    global env
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} {
        return $env(SIGNOFF_CORNER)
    }
    set first [lindex [split [read_file $header header] "\n"] 0]
    if {[regexp {^\*\s+(?:\w+\s+at\s+)?([A-Za-z]\w*)} $first - name]} {
        return $name
    }
    error "SIGNOFF_CORNER is not set and the header's first line names no corner: $first"
}

# Seed of the mismatch draw: SIGNOFF_SEED when set, else 1
proc blocks::seed {} {
    global env
    if {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""} {
        return 1
    }
    if {![string is integer -strict $env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) < 1} {
        error "SIGNOFF_SEED is '$env(SIGNOFF_SEED)', not a whole number from 1"
    }
    return $env(SIGNOFF_SEED)
}

# Write parameters.txt
proc blocks::write_parameters {path corner header netlist seed results cpu} {
    variable units
    variable codes
    set lines [list "# Block parameters of the andante real-number model at corner $corner" \
                   "# header $header" "# netlist $netlist" \
                   "# decks in [file dirname $path]:" \
                   "#   weights.sp: both sides, top plates held at 0.6 V, each unit stepped from VREFN to VREFP" \
                   "#     and the ladder code counted from 0 to 15, every line through its kit cell" \
                   "#   parasitic.sp: P side, switch open after tracking 0.6 V, comparator on the top plate" \
                   "#   comparator.sp: preamplifier loaded by the latch, op, ac at 100 kHz and noise from 1 kHz to 10 GHz" \
                   "#   unit_sigma.sp: $::blocks::mismatch_units separate unit MIMs, kit mismatch on, seed $seed"]
    lappend lines [format "# checks: unit charges against one step of all units %+.2e (P) %+.2e (N); last-2-ns drift of any step %.4f fC (P) %.4f fC (N)" \
                       [dict get $results sum_error_P] [dict get $results sum_error_N] [dict get $results settle_fc_P] [dict get $results settle_fc_N]]
    lappend lines [format "# parasitic taken from a step of units 0 to 31, top plate %.4f to %.4f V, reference %.6f V" \
                       [dict get $results parasitic_from_v] [dict get $results parasitic_to_v] [dict get $results parasitic_vref_v]]
    lappend lines "# ngspice's own seconds (analysis; netlist loading, expansion and parsing):"
    dict for {deck times} $cpu {
        lappend lines [format "#   %s %.1f; %.1f" $deck [dict get $times analysis] \
                           [expr {[dict get $times loading] + [dict get $times expansion] + [dict get $times parsing]}]]
    }
    lappend lines "# units: unit_* and *_cap_ff in fF, ladder_* in fC against code 0, comparator_noise_v rms" \
        "# and comparator_offset_v in V at the input (it decides on VINP - VINN + offset)"
    lappend lines "corner $corner" [format "vref_v %.8f" [dict get $results vref_v]]
    foreach side {P N} {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend lines [format "unit_${side}_$unit %.6f" [dict get $results unit_${side}_$unit]]
        }
    }
    foreach side {P N} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines [format "ladder_${side}_$code %.6f" [dict get $results ladder_${side}_$code]]
        }
        lappend lines [format "ladder_${side}_cap_ff %.6f" [dict get $results ladder_${side}_cap_ff]]
    }
    foreach {name format} {
        parasitic_ff %.4f parasitic_top_v %.4f comparator_noise_v %.6e comparator_offset_v %.6e
        comparator_gain %.5f unit_sigma_pct %.5f
    } {
        lappend lines [format "$name $format" [dict get $results $name]]
    }
    write_file $path "[join $lines "\n"]\n"
}

# Run every deck at one corner; returns the results and each deck's times
proc blocks::main {outdir header netlist} {
    variable root
    variable needs
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set corner [corner_name $header]
    set seed [seed]
    set sides [write_sides $outdir]
    set comparator [file join $root spice comparator.spice]
    check_header $header
    set found [check_netlist $netlist [lsort -unique [concat {*}[dict values $needs]]]]

    set cpu {}
    lassign [run_weights $outdir $header $netlist $sides] results times
    dict set cpu weights $times
    lassign [run_parasitic $outdir $header $netlist $sides $comparator $results] more times
    set results [dict merge $results $more]
    dict set cpu parasitic $times
    lassign [run_comparator $outdir $header $netlist $comparator] more times
    set results [dict merge $results $more]
    dict set cpu comparator $times
    lassign [run_sigma $outdir $header $netlist $found $seed] more times
    set results [dict merge $results $more]
    dict set cpu unit_sigma $times

    write_parameters [file join $outdir parameters.txt] $corner $header $netlist $seed $results $cpu
    return [list $results $cpu]
}

# The figures that the bench's log shows
proc blocks::figures {results cpu} {
    variable units
    set values {}
    foreach side {P N} {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend values [dict get $results unit_${side}_$unit]
        }
    }
    set values [lsort -real $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    set seconds 0.0
    dict for {deck times} $cpu {
        set seconds [expr {$seconds + [::tcl::mathop::+ {*}[dict values $times]]}]
    }
    return [list \
                unit_mean_ff [format %.4f $mean] \
                unit_range_pct [format %.4f [expr {100 * ([lindex $values end] - [lindex $values 0]) / $mean}]] \
                ladder_p_cap_ff [format %.4f [dict get $results ladder_P_cap_ff]] \
                ladder_n_cap_ff [format %.4f [dict get $results ladder_N_cap_ff]] \
                parasitic_ff [format %.3f [dict get $results parasitic_ff]] \
                parasitic_top_v [format %.4f [dict get $results parasitic_top_v]] \
                comparator_noise_uv [format %.2f [expr {[dict get $results comparator_noise_v] * 1e6}]] \
                comparator_offset_uv [format %.4f [expr {[dict get $results comparator_offset_v] * 1e6}]] \
                comparator_gain [format %.4f [dict get $results comparator_gain]] \
                unit_sigma_pct [format %.4f [dict get $results unit_sigma_pct]] \
                vref_v [format %.6f [dict get $results vref_v]] \
                blocks_cpu_s [format %.1f $seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 && [llength $argv] != 3} {
        puts stderr "usage: tclsh blocks.tcl OUTDIR ?HEADER NETLIST?"
        exit 2
    }
    lassign $argv outdir header netlist
    foreach {name variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {[set $name] eq ""} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                puts stderr "blocks: no $name given and $variable is not set"
                exit 2
            }
            set $name $env($variable)
        }
    }
    if {[catch {blocks::main $outdir $header $netlist} outcome]} {
        puts stderr "blocks: $outcome"
        exit 1
    }
    foreach {name value} [blocks::figures {*}$outcome] {
        puts "$name = $value"
    }
}
