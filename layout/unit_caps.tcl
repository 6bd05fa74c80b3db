# Each unit's capacitance to TOP in the extracted array, and its ratio to the mean of the 63
# tclsh layout/unit_caps.tcl [build/extracted/dac_array.spice] [build/layout/unit_places.txt] > build/layout/unit_caps.txt

lassign $argv netlist places
if {$netlist eq ""} { set netlist build/extracted/dac_array.spice }
if {$places eq ""} { set places build/layout/unit_places.txt }

# typical MIM: 2 fF/um2 and 0.19 fF/um of edge, as the kit's cap_mim_m3_1 model
proc mim {w l} { expr {2.0e-15 * $w * $l + 0.19e-15 * 2 * ($w + $l)} }

set file [open $netlist]
set text [read $file]
close $file
array set device {}
array set wire {}
# with parasitics = "rc" a net's pieces are NET__*: count them as the net
proc net {node} { regsub {__.*$} $node {} }
foreach line [split [string map {"\n+" " "} $text] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^X} $line] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        regexp {l=([0-9.e+-]+)} $line -> l
        regexp {w=([0-9.e+-]+)} $line -> w
        if {[net [lindex $words 1]] eq "TOP"} {
            set device([net [lindex $words 2]]) [mim $w $l]
        }
    } elseif {[regexp {^Cw} $line]} {
        lassign $words name a b farads
        set a [net $a]
        set b [net $b]
        if {$a eq "TOP"} { set wire($b) [expr {[info exists wire($b)] ? $wire($b) + $farads : $farads}] }
        if {$b eq "TOP"} { set wire($a) [expr {[info exists wire($a)] ? $wire($a) + $farads : $farads}] }
    }
}

set file [open $places]
set rows [split [string trim [read $file]] "\n"]
close $file
set total 0.0
set count 0
foreach place $rows {
    lassign $place unit row col
    if {$unit == 63} continue
    set node xunit${unit}_bottom
    if {![info exists device($node)]} { error "no cap to TOP on $node" }
    set wires [expr {[info exists wire($node)] ? $wire($node) : 0.0}]
    set cap($unit) [expr {$device($node) + $wires}]
    set par($unit) $wires
    set where($unit) [expr {($row == 0 || $row == 7 || $col == 0 || $col == 7) ? "edge" : "centre"}]
    set at($unit) "$row $col"
    set total [expr {$total + $cap($unit)}]
    incr count
}
if {$count != 63} { error "$count units found, not 63" }
set mean [expr {$total / $count}]
puts [format "%-5s %-4s %-4s %-7s %10s %10s %9s" unit row col place C_fF wire_fF ratio]
foreach unit [lsort -integer [array names cap]] {
    lassign $at($unit) row col
    puts [format "U%-4d %-4d %-4d %-7s %10.3f %10.3f %9.5f" $unit $row $col $where($unit) \
        [expr {$cap($unit) * 1e15}] [expr {$par($unit) * 1e15}] [expr {$cap($unit) / $mean}]]
}
foreach group {edge centre} {
    set sum 0.0
    set n 0
    foreach unit [array names cap] {
        if {$where($unit) eq $group} { set sum [expr {$sum + $cap($unit)}]; incr n }
    }
    set avg($group) [expr {$sum / $n}]
    puts [format "%s mean %.3f fF over %d units, ratio %.5f" $group [expr {$avg($group) * 1e15}] $n [expr {$avg($group) / $mean}]]
}
set ratios {}
foreach unit [array names cap] { lappend ratios [expr {$cap($unit) / $mean}] }
set ratios [lsort -real $ratios]
puts [format "mean %.3f fF; ratio from %.5f to %.5f; edge against centre %+.3f%%" [expr {$mean * 1e15}] \
    [lindex $ratios 0] [lindex $ratios end] [expr {100.0 * ($avg(edge) / $avg(centre) - 1.0)}]]
if {[info exists device(xladder_bottom)]} {
    set w [expr {[info exists wire(xladder_bottom)] ? $wire(xladder_bottom) : 0.0}]
    puts [format "ladder unit %.3f fF, ratio %.5f" [expr {($device(xladder_bottom) + $w) * 1e15}] [expr {($device(xladder_bottom) + $w) / $mean}]]
}
