# Parts of the synthesised logic for the power bench
#
# tclsh logic_parts.tcl JSON KIT_SPICE KIT_VERILOG_DIR LIBERTY COSIM_SPICE HELD MOVING_PARTS QUIET_PARTS OUTDIR
#
# Splits the cells of the Yosys netlist of andante_logic into those whose every input holds
# still while the HELD input pins do (quiet) and the others (moving), cuts each kind into its
# number of parts of about equal MOSFET count, each grown from one cell along the nets of low
# fanout, and writes for part k in OUTDIR:
#   part<k>.spice  a subcircuit andante_logic, ports in the co-simulated logic's order, that
#                  holds part k's kit cells on their own supply VDD_PART (fed from VDD through
#                  the 0 V source vpart) and the rest of the netlist in Icarus through d_cosim
#   rest<k>.v      that rest as gate-level Verilog of the kit's cells, and rest<k>.vvp
# Each net that part k drives into the rest gets a capacitor of the input capacitance of the
# pins that it feeds there (the LIBERTY of the corner), so that the energy of its edges is
# counted once, in the part that drives it. OUTDIR/cells.v is the kit's Verilog at 1 ns/100 ps,
# OUTDIR/parts.txt lists each part's cells, MOSFETs, boundary nets and load.

package require json

namespace eval parts {
    # nets of more pins than this do not pull cells into one part (clocks, resets, code bits)
    variable local_fanout 12
    # the bridges: receivers with a threshold band as the co-simulated logic's, drivers with
    # 100 ps edges, about the slew of a kit cell driving a few pins
    variable receiver {adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)}
    variable driver {dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)}
    # the flops' clock to output in the gate-level rest, about the kit's tt figure, so that a
    # flop of the rest never changes a net within the hold time of a part's flop
    variable flop_delay 0.3
    # ngspice 45 stops an XSPICE instance of more than 398 connections (silently, or with a
    # failed realloc): bridges go in groups, and the rest's inputs and outputs together stay
    # under that
    variable connections 398
    variable group 64
    # the co-simulation view's holder of the inputs through the bridges' unknown band
    variable holder [file join [file dirname [file dirname [file normalize [info script]]]] \
                         rtl cosim held_inputs.sv]
}

proc parts::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable $what file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "the $what file $path is empty"
    }
    return $text
}

proc parts::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Port order and MOSFET count of every subcircuit of a SPICE text, continuations joined
proc parts::subcircuits {text} {
    set found {}
    set name ""
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line - cell pins]} {
            set name $cell
            set ports {}
            foreach pin $pins {
                if {[string first = $pin] < 0} {
                    lappend ports $pin
                }
            }
            dict set found $name [list $ports 0]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet} $line]} {
            lassign [dict get $found $name] ports count
            dict set found $name [list $ports [incr count]]
        }
    }
    return $found
}

# Input pin capacitance in fF of the given cells, from a Liberty file
proc parts::pin_caps {path cells} {
    set text [read_file $path Liberty]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(pf|ff)"?\s*\)} $text - scale unit]} {
        error "$path has no capacitive_load_unit"
    }
    set to_ff [expr {$scale * ($unit eq "pf" ? 1000.0 : 1.0)}]
    set caps {}
    set depth 0
    set cell ""
    set pin ""
    foreach line [split $text "\n"] {
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line - name]} {
            set cell [expr {$name in $cells ? $name : ""}]
        } elseif {$depth == 2 && $cell ne "" && [regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line - name]} {
            set pin $name
        } elseif {$depth == 3 && $pin ne "" && [regexp {^\s*capacitance\s*:\s*([0-9.eE+-]+)} $line - value]} {
            dict set caps $cell $pin [expr {$value * $to_ff}]
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth < 3} {
            set pin ""
        }
        if {$depth < 2} {
            set cell ""
        }
    }
    foreach name $cells {
        if {![dict exists $caps $name]} {
            error "$path has no input capacitance of $name"
        }
    }
    return $caps
}

# The kit's Verilog models at a precision of 100 ps, as the co-simulation shim needs
proc parts::write_cells {verilog_dir path} {
    set text ""
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        set part [read_file [file join $verilog_dir $name] "kit Verilog"]
        set count [regsub -all {`timescale\s+1ns\s*/\s*1ps} $part "`timescale 1ns / 100ps" part]
        if {$count == 0} {
            error "[file join $verilog_dir $name] has no `timescale 1ns / 1ps"
        }
        append text $part "\n"
    }
    foreach {- scale} [regexp -all -inline {`timescale\s+([^\n]*)} $text] {
        if {[string map {" " ""} $scale] ne "1ns/100ps"} {
            error "the kit's Verilog keeps a timescale $scale"
        }
    }
    write_file $path $text
}

# The netlist: cells {name {type mos pins {pin {net direction}}}}, nets {net {drivers receivers}}
proc parts::read_netlist {json_path kit} {
    set netlist [json::json2dict [read_file $json_path "Yosys netlist"]]
    set module [dict get $netlist modules andante_logic]

    # port bits are named after their port, as the co-simulated logic's subcircuit names them
    set names {}
    set ports {}
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            dict set names $bit $name
            dict set ports $name [dict get $info direction]
            incr index
        }
    }

    set cells {}
    set nets {}
    set count 0
    dict for {instance cell} [dict get $module cells] {
        incr count
        set type [dict get $cell type]
        if {![dict exists $kit $type]} {
            error "cell $instance is of type $type, which the kit's SPICE lacks"
        }
        set pins {}
        dict for {pin bits} [dict get $cell connections] {
            if {[llength $bits] != 1} {
                error "pin $pin of $instance has [llength $bits] bits"
            }
            set bit [lindex $bits 0]
            if {$bit eq "0" || $bit eq "1"} {
                set net "const$bit"
            } elseif {[string is integer -strict $bit]} {
                set net [expr {[dict exists $names $bit] ? [dict get $names $bit] : "n$bit"}]
            } else {
                error "pin $pin of $instance is tied to $bit"
            }
            set direction [dict get $cell port_directions $pin]
            dict set pins $pin [list $net $direction]
            if {![string match const* $net]} {
                dict lappend nets $net [list x$count $pin $direction]
            }
        }
        dict set cells x$count [list $type [lindex [dict get $kit $type] 1] $pins]
    }

    # each net: its drivers and receivers, ports included
    set graph {}
    dict for {net pins} $nets {
        set drivers {}
        set receivers {}
        foreach entry $pins {
            lassign $entry cell pin direction
            if {$direction eq "output"} {
                lappend drivers [list $cell $pin]
            } else {
                lappend receivers [list $cell $pin]
            }
        }
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "input"} {
                lappend drivers [list port $net]
            } else {
                lappend receivers [list port $net]
            }
        }
        if {[llength $drivers] != 1} {
            error "net $net has [llength $drivers] drivers"
        }
        dict set graph $net [list [lindex $drivers 0] $receivers]
    }
    dict for {net direction} $ports {
        if {![dict exists $graph $net]} {
            error "port $net reaches no cell"
        }
        if {$direction eq "output" && [lindex [dict get $graph $net] 0 0] eq "port"} {
            error "output port $net is driven by an input port"
        }
    }
    return [list $cells $graph $ports]
}

# Cut the given cells into parts of about equal MOSFET count, each grown from the first cell
# left in the netlist's order by adding the cell with the most local nets into the part
proc parts::partition {cells graph chosen count} {
    variable local_fanout
    set neighbours {}
    set near {}
    set inside {}
    foreach cell $chosen {
        dict set inside $cell 1
    }
    dict for {net entry} $graph {
        lassign $entry driver receivers
        set members {}
        foreach pin [concat [list $driver] $receivers] {
            if {[dict exists $inside [lindex $pin 0]]} {
                lappend members [lindex $pin 0]
            }
        }
        set members [lsort -unique $members]
        if {[llength $members] < 2 || [llength $members] > $local_fanout} {
            continue
        }
        foreach a $members {
            foreach b $members {
                if {$a ne $b} {
                    dict incr neighbours $a,$b
                    dict lappend near $a $b
                }
            }
        }
    }

    set left {}
    set total 0
    foreach cell $chosen {
        dict set left $cell 1
        incr total [lindex [dict get $cells $cell] 1]
    }
    set parts {}
    for {set part 1} {$part <= $count} {incr part} {
        set target [expr {double($total) / ($count - $part + 1)}]
        set members {}
        set mos 0
        set gains {}
        while {[dict size $left] > 0 && ($part == $count || $mos < $target)} {
            # the frontier cell that shares the most local nets, else the first left
            set best ""
            set best_gain 0
            dict for {cell gain} $gains {
                if {$gain > $best_gain} {
                    set best $cell
                    set best_gain $gain
                }
            }
            if {$best eq ""} {
                set best [lindex [dict keys $left] 0]
            }
            dict unset left $best
            dict unset gains $best
            lappend members $best
            incr mos [lindex [dict get $cells $best] 1]
            if {[dict exists $near $best]} {
                foreach other [lsort -unique [dict get $near $best]] {
                    if {[dict exists $left $other]} {
                        dict incr gains $other [dict get $neighbours $best,$other]
                    }
                }
            }
        }
        incr total -$mos
        if {[llength $members] == 0} {
            error "part $part of $count is empty"
        }
        lappend parts $members
    }
    if {[dict size $left] > 0} {
        error "[dict size $left] cells are in no part"
    }
    return $parts
}

# Cells whose every input holds still while the given input pins do: a net moves if an input
# pin that is not held drives it, or a cell with a moving input drives it, except the output of
# a flop with a set or reset, which moves only with its clock, set or reset (a flop without
# either holds an unknown state, so its output counts as moving)
proc parts::quiet_cells {cells graph ports held} {
    foreach name $held {
        if {![dict exists $ports $name] || [dict get $ports $name] ne "input"} {
            error "$name is not an input pin of the logic"
        }
    }
    set moving {}
    dict for {name direction} $ports {
        if {$direction eq "input" && $name ni $held} {
            dict set moving $name 1
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        dict for {cell info} $cells {
            set pins [lindex $info 2]
            set state [expr {[dict exists $pins CLK] && ([dict exists $pins RESET_B] || [dict exists $pins SET_B])}]
            set moves [expr {[dict exists $pins CLK] && !$state}]
            dict for {pin entry} $pins {
                lassign $entry net direction
                if {$direction eq "input" && [dict exists $moving $net]
                    && (!$state || $pin in {CLK RESET_B SET_B})} {
                    set moves 1
                }
            }
            if {!$moves} {
                continue
            }
            dict for {pin entry} $pins {
                lassign $entry net direction
                if {$direction eq "output" && ![dict exists $moving $net]} {
                    dict set moving $net 1
                    set changed 1
                }
            }
        }
    }
    set quiet {}
    dict for {cell info} $cells {
        set still 1
        dict for {pin entry} [lindex $info 2] {
            lassign $entry net direction
            if {$direction eq "input" && [dict exists $moving $net]} {
                set still 0
            }
        }
        if {$still} {
            lappend quiet $cell
        }
    }
    return $quiet
}

# Bits of a vector port listed most significant first, as d_cosim maps them
proc parts::msb_first {names} {
    set listed {}
    for {set start 0} {$start < [llength $names]} {incr start 32} {
        lappend listed {*}[lreverse [lrange $names $start [expr {$start + 31}]]]
    }
    return $listed
}

proc parts::wrap {words {width 12}} {
    set lines {}
    for {set index 0} {$index < [llength $words]} {incr index $width} {
        lappend lines "+ [join [lrange $words $index [expr {$index + $width - 1}]]]"
    }
    return $lines
}

# The gate-level rest of one part: the cells outside it, the bridge inputs held through the
# unknown band by the co-simulation view's holder (rtl/cosim/held_inputs.sv)
proc parts::rest_verilog {cells inputs outputs rest part} {
    set lines [list "// Gate-level rest of andante_logic around power part $part" "" \
                   "`timescale 1ns/100ps" "" "module power_rest ("]
    set ports {}
    for {set start 0} {$start < [llength $inputs]} {incr start 32} {
        set width [expr {min(32, [llength $inputs] - $start)}]
        lappend ports "    input  wire \[[expr {$width - 1}]:0\] in_[expr {$start / 32}]"
    }
    for {set start 0} {$start < [llength $outputs]} {incr start 32} {
        set width [expr {min(32, [llength $outputs] - $start)}]
        lappend ports "    output wire \[[expr {$width - 1}]:0\] out_[expr {$start / 32}]"
    }
    lappend lines [join $ports ",\n"] ");" ""

    set width [llength $inputs]
    set chunks {}
    for {set start [expr {(($width - 1) / 32) * 32}]} {$start >= 0} {incr start -32} {
        lappend chunks in_[expr {$start / 32}]
    }
    lappend lines "    wire \[[expr {$width - 1}]:0\] held;" "" \
        "    held_inputs #(.WIDTH($width)) hold (.pins({[join $chunks {, }]}), .held(held));" ""

    set declared {}
    set index 0
    foreach net $inputs {
        lappend lines "    wire w_$net = held\[$index\];"
        dict set declared $net 1
        incr index
    }
    foreach cell $rest {
        dict for {pin entry} [lindex [dict get $cells $cell] 2] {
            set net [lindex $entry 0]
            if {![string match const* $net] && ![dict exists $declared $net]} {
                lappend lines "    wire w_$net;"
                dict set declared $net 1
            }
        }
    }
    lappend lines ""
    for {set start 0} {$start < [llength $outputs]} {incr start 32} {
        set chunk [lreverse [lrange $outputs $start [expr {$start + 31}]]]
        set names {}
        foreach net $chunk {
            lappend names w_$net
        }
        lappend lines "    assign out_[expr {$start / 32}] = {[join $names {, }]};"
    }
    lappend lines ""
    foreach cell $rest {
        lassign [dict get $cells $cell] type - pins
        set links {}
        dict for {pin entry} $pins {
            set net [lindex $entry 0]
            switch -- $net {
                const0 { lappend links ".$pin\(1'b0\)" }
                const1 { lappend links ".$pin\(1'b1\)" }
                default { lappend links ".$pin\(w_$net\)" }
            }
        }
        lappend lines "    $type $cell ([join $links {, }]);"
    }
    lappend lines "" "endmodule"
    return [join $lines "\n"]
}

# The subcircuit of one part: its kit cells, loads, bridges and the rest in Icarus
proc parts::part_spice {cells graph kit caps order inside part vvp} {
    variable receiver
    variable driver
    variable connections
    variable group
    set inputs {}
    set outputs {}
    set loads {}
    dict for {net entry} $graph {
        lassign $entry source receivers
        set from_part [dict exists $inside [lindex $source 0]]
        set here 0
        set load 0.0
        foreach pin $receivers {
            lassign $pin cell name
            if {$cell eq "port" || [dict exists $inside $cell]} {
                incr here
            } else {
                set type [lindex [dict get $cells $cell] 0]
                if {![dict exists $caps $type $name]} {
                    error "no input capacitance of pin $name of $type"
                }
                set load [expr {$load + [dict get $caps $type $name]}]
            }
        }
        set there [expr {$load > 0.0 || [llength $receivers] > $here}]
        if {[lindex $source 0] eq "port" || $from_part} {
            # driven by an input pin (the macro's receiver) or by the part: the rest reads it
            # through a bridge
            if {$there} {
                lappend inputs $net
                dict set loads $net $load
            }
        } elseif {$here > 0} {
            # driven in the rest, read in the part or at an output pin
            lappend outputs $net
        }
    }

    set lines [list "* andante_logic for the power bench: part $part as kit cells, the rest in Icarus" \
                   ".subckt andante_logic" {*}[wrap $order] \
                   "* part $part's supply, measured alone" "vpart VDD VDD_PART 0" ""]
    set open 0
    foreach cell [dict keys $inside] {
        lassign [dict get $cells $cell] type - pins
        set nodes {}
        foreach pin [lindex [dict get $kit $type] 0] {
            switch -- $pin {
                VGND - VNB { lappend nodes VSS }
                VPWR - VPB { lappend nodes VDD_PART }
                default {
                    if {[dict exists $pins $pin]} {
                        set net [lindex [dict get $pins $pin] 0]
                        lappend nodes [string map {const0 VSS const1 VDD} $net]
                    } else {
                        lappend nodes open[incr open]
                    }
                }
            }
        }
        lappend lines "$cell [join $nodes] $type"
    }
    lappend lines "" "* the input capacitance of the pins that each net feeds in the rest"
    set total 0.0
    dict for {net load} $loads {
        if {$load > 0.0} {
            lappend lines [format "cload_%s %s VSS %.4ff" $net $net $load]
            set total [expr {$total + $load}]
        }
    }
    set d_in {}
    foreach net $inputs {
        lappend d_in d_$net
    }
    set d_out {}
    foreach net $outputs {
        lappend d_out d_$net
    }
    if {[llength $inputs] + [llength $outputs] > $connections} {
        error "part $part's rest has [llength $inputs] inputs and [llength $outputs] outputs,\
               over the $connections connections that an XSPICE instance takes"
    }
    lappend lines "" "* into the rest, in groups of at most $group"
    for {set start 0} {$start < [llength $inputs]} {incr start $group} {
        set end [expr {$start + $group - 1}]
        lappend lines "arx[expr {$start / $group}] \[" {*}[wrap [lrange $inputs $start $end]] "+ \] \[" \
            {*}[wrap [lrange $d_in $start $end]] "+ \] power_receiver"
    }
    lappend lines ".model power_receiver $receiver" "" \
        "* the rest, each vector most significant bit first" \
        "arest \[" {*}[wrap [msb_first $d_in]] "+ \] \[" {*}[wrap [msb_first $d_out]] "+ \] power_rest" \
        ".model power_rest d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p" "" \
        "* out of the rest, in groups of at most $group"
    for {set start 0} {$start < [llength $outputs]} {incr start $group} {
        set end [expr {$start + $group - 1}]
        lappend lines "adrv[expr {$start / $group}] \[" {*}[wrap [lrange $d_out $start $end]] "+ \] \[" \
            {*}[wrap [lrange $outputs $start $end]] "+ \] power_driver"
    }
    lappend lines ".model power_driver $driver" ".ends andante_logic"
    return [list [join $lines "\n"] $inputs $outputs $total]
}

# A rest's Verilog, the kit's cells and the holder of its inputs into an Icarus image
proc parts::compile_rest {source cells_v vvp} {
    variable flop_delay
    variable holder
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#$flop_delay -s power_rest -o $vvp \
        $holder $source $cells_v
}

proc parts::main {json_path kit_spice verilog_dir liberty cosim_spice held moving_count quiet_count outdir} {
    foreach count [list $moving_count $quiet_count] {
        if {![string is integer -strict $count] || $count < 1} {
            error "a number of parts must be a positive integer, not '$count'"
        }
    }
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set kit [subcircuits [read_file $kit_spice "kit SPICE"]]
    set order [lindex [dict get [subcircuits [read_file $cosim_spice "co-simulated logic"]] andante_logic] 0]
    if {[llength $order] == 0} {
        error "$cosim_spice has no subcircuit andante_logic"
    }
    lassign [read_netlist $json_path $kit] cells graph ports
    if {[lsort $order] ne [lsort [concat [dict keys $ports] VDD VSS]]} {
        error "the netlist's ports differ from the co-simulated logic's"
    }
    set types {}
    dict for {cell info} $cells {
        dict set types [lindex $info 0] 1
    }
    set caps [pin_caps $liberty [dict keys $types]]
    set cells_v [file join $outdir cells.v]
    write_cells $verilog_dir $cells_v

    # the cells that switch in moving parts, those that hold still in quiet parts
    set quiet [quiet_cells $cells $graph $ports [split $held ,]]
    set moving {}
    foreach cell [dict keys $cells] {
        if {$cell ni $quiet} {
            lappend moving $cell
        }
    }
    set groups {}
    foreach members [partition $cells $graph $moving $moving_count] {
        lappend groups moving $members
    }
    foreach members [partition $cells $graph $quiet $quiet_count] {
        lappend groups quiet $members
    }

    set summary [list "# parts of andante_logic: part number kind cells mosfets inputs outputs load_ff" \
                     "# liberty $liberty" "# held inputs $held"]
    set part 0
    set listed 0
    foreach {kind members} $groups {
        incr part
        set inside {}
        set mos 0
        foreach cell $members {
            dict set inside $cell 1
            incr mos [lindex [dict get $cells $cell] 1]
        }
        set rest {}
        foreach cell [dict keys $cells] {
            if {![dict exists $inside $cell]} {
                lappend rest $cell
            }
        }
        incr listed [llength $members]
        set vvp [file join $outdir rest$part.vvp]
        lassign [part_spice $cells $graph $kit $caps $order $inside $part $vvp] text inputs outputs load
        if {[llength $inputs] == 0 || [llength $outputs] == 0} {
            error "part $part has no nets into the rest or none out of it"
        }
        write_file [file join $outdir part$part.spice] "$text\n"
        set source [file join $outdir rest$part.v]
        write_file $source "[rest_verilog $cells $inputs $outputs $rest $part]\n"
        compile_rest $source $cells_v $vvp
        lappend summary [format "part %d %s %d %d %d %d %.2f" $part $kind [llength $members] $mos \
                             [llength $inputs] [llength $outputs] $load]
        lappend summary "cells $part [join [lsort -dictionary $members]]"
    }
    if {$listed != [dict size $cells]} {
        error "the parts hold $listed cells, not [dict size $cells]"
    }
    write_file [file join $outdir parts.txt] "[join $summary "\n"]\n"
    puts "logic_parts: [dict size $cells] cells, [llength $moving] in $moving_count moving parts,\
          [llength $quiet] in $quiet_count quiet parts, in $outdir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 9} {
        puts stderr "usage: tclsh logic_parts.tcl JSON KIT_SPICE KIT_VERILOG_DIR LIBERTY COSIM_SPICE HELD MOVING_PARTS QUIET_PARTS OUTDIR"
        exit 2
    }
    if {[catch {parts::main {*}$argv} message]} {
        puts stderr "logic_parts: $message"
        exit 1
    }
}
