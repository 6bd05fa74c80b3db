# dac_array: one side's 63 assignable units, the ladder unit and a ring of dummies, painted in Magic
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl
# writes $OUT/dac_array.gds (default build/layout); distances in um

# Ladder switch sizes, as in xschem/ladder_unit.sch (two fingers each, lvt)
set tap_nw 1.5      ;# tap to group node
set tap_pw 4.0
set root_nw 1.3     ;# group node to the bottom plate
set root_pw 3.5
set tg_nl 0.15
set tg_pl 0.35

# Ladder unit, as in xschem/ladder_unit.sch: kit cells with their nets by pin
set ladder_gates {
    {inv_1 {A C0 Y C0_N}}
    {inv_1 {A C1 Y C1_N}}
    {inv_1 {A C2 Y C2_N}}
    {inv_1 {A C3 Y C3_N}}
    {nand2_1 {A C0_N B C1_N Y A0_N}} {inv_1 {A A0_N Y A0}}
    {nand2_1 {A C0 B C1_N Y A1_N}} {inv_1 {A A1_N Y A1}}
    {nand2_1 {A C0_N B C1 Y A2_N}} {inv_1 {A A2_N Y A2}}
    {nand2_1 {A C0 B C1 Y A3_N}} {inv_1 {A A3_N Y A3}}
    {nand2_1 {A C2_N B C3_N Y B0_N}} {inv_1 {A B0_N Y B0}}
    {nand2_1 {A C2 B C3_N Y B1_N}} {inv_1 {A B1_N Y B1}}
    {nand2_1 {A C2_N B C3 Y B2_N}} {inv_1 {A B2_N Y B2}}
    {nand2_1 {A C2 B C3 Y B3_N}} {inv_1 {A B3_N Y B3}}
}
# transmission gates: cell, nfet gate, pfet gate, tap side, output side
set ladder_switches {}
for {set t 0} {$t < 16} {incr t} {
    set a [expr {$t % 4}]
    lappend ladder_switches [list switch_tap A$a A${a}_N T$t G[expr {$t / 4}]]
}
for {set g 0} {$g < 4} {incr g} {
    lappend ladder_switches [list switch_root B$g B${g}_N G$g BOTTOM]
}

# Floor plan
set pitch 7.0       ;# unit tile
set tiles 10        ;# 8 x 8 units inside a ring of dummies
set track0 0.45     ;# first unit line in a column
set track_pitch 0.40
set port_y -3.0     ;# line ports below the ring
set bottom_y -1.5   ;# ladder bottom-plate route below the ring
set strap 0.2       ;# half width of the TOP exit strap (met4 is 0.3 um at least)
set exit_col 3      ;# the TOP strap leaves in the column gap right of this unit column

units microns
snap internal
drc off

proc r {layer x1 y1 x2 y2} {
    global ox oy
    box values [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    paint $layer
}
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}
proc tag {text layer x y} {
    global ox oy
    box values [expr {$ox + $x}] [expr {$oy + $y}] [expr {$ox + $x}] [expr {$oy + $y}]
    label $text c $layer
}

# rails of every tile: VSS halves, wide over the line tracks, shield them where they cross the row gaps
proc rails {} {
    global pitch
    r m2 0 0 4.6 0.8
    r m2 4.6 0 $pitch 0.2
    r m2 0 6.2 4.6 $pitch
    r m2 4.6 [expr {$pitch - 0.2}] $pitch $pitch
    r m2 0 1.2 $pitch 1.6
    r m2 0 4.3 $pitch 4.7
}
# the 5 x 5 MIM unit on its bottom plate; the plate reaches 0.55 um past the top plate towards the
# row gaps (1.2 um apart, capm.2b), so that less of the top plate's fringe ends on the rails below
proc mim {} {
    r m3 0.8 0.6 6.2 6.4
    r mimcap 1.0 1.0 6.0 6.0
    r mimcc 1.2 1.2 5.8 5.8
    r m4 1.15 1.15 5.85 5.85
}
# top plate out to the four tile edges, where the fingers of the next plates meet it: the plates
# join as a mesh with no strap, and every unit sees the same metal4 over its own bottom plate
# (an edge unit's fingers towards the ring end at the tile edge, 0.8 um short of the dummy's metal3).
# The vertical fingers lie right of the line tracks, where the VSS rail under the row gap is 0.4 um.
proc top_finger {} {
    r m4 5.85 3.2 7.0 3.8
    r m4 0 3.2 1.15 3.8
    r m4 5.2 5.85 5.8 7.0
    r m4 5.2 0 5.8 1.15
}
# bottom plate down to M1 at the right of the plate
proc bottom_stack {y} {
    r m3 6.2 [expr {$y - 0.3}] 6.55 [expr {$y + 0.3}]
    r mcon 6.22 [expr {$y - 0.085}] 6.39 [expr {$y + 0.085}]
    r m1 6.16 [expr {$y - 0.175}] 6.45 [expr {$y + 0.175}]
    r via1 6.175 [expr {$y - 0.13}] 6.435 [expr {$y + 0.13}]
    r m2 6.15 [expr {$y - 0.19}] 6.52 [expr {$y + 0.19}]
    r via2 6.2 [expr {$y - 0.14}] 6.48 [expr {$y + 0.14}]
}

set ox 0
set oy 0

# Unit: its cap, and the inverter that drives the bottom plate from VREFP or VREFN
load unit
rails
mim
top_finger
# nfet W 0.5 to VREFN, body VSS
r ndiff 4.735 1.85 5.415 2.35
r ndc 4.775 2.015 4.945 2.185
r ndc 5.205 2.015 5.375 2.185
# pfet W 1 from VREFP, body VREFP
r pdiff 4.735 3.0 5.415 4.0
r pdc 4.775 3.415 4.945 3.585
r pdc 5.205 3.415 5.375 3.585
r nwell 4.47 2.82 5.6 4.8
r nsd 4.65 4.27 5.07 4.62
r nsc 4.775 4.36 4.945 4.53
# gate, and its li under the line tracks
r poly 5.0 1.72 5.15 4.13
r poly 4.695 2.495 5.15 2.765
r pc 4.775 2.545 4.945 2.715
r li 0.3 2.545 5.025 2.715
# substrate tap to VSS
r psd 4.0 0.87 4.42 1.2
r psc 4.125 0.95 4.295 1.12
r li 4.125 0.87 4.295 1.2
r mcon 4.125 0.95 4.295 1.12
r m1 4.05 0.38 4.37 1.18
r via1 4.08 0.42 4.34 0.68
# nfet source to VREFN
r li 4.775 1.3 4.945 2.265
r mcon 4.775 1.315 4.945 1.485
r m1 4.70 1.22 5.02 1.58
r via1 4.73 1.27 4.99 1.53
# pfet source and well to VREFP
r li 4.775 3.335 4.945 4.61
r mcon 4.775 4.36 4.945 4.53
r m1 4.70 4.30 5.02 4.70
r via1 4.73 4.37 4.99 4.63
# drains to the bottom plate
r li 5.205 1.935 5.375 3.665
r li 5.205 2.80 6.45 2.97
bottom_stack 2.885

# Ladder cap: the same cap, its bottom plate on li under the tracks to track 0
load ladder_cap
rails
mim
top_finger
r li 0.3 2.80 6.45 2.97
bottom_stack 2.885
r mcon [expr {$track0 - 0.085}] 2.80 [expr {$track0 + 0.085}] 2.97

# Dummy: both plates on VREFN, so that it adds nothing to TOP
load dummy
rails
mim
r m3 6.2 1.2 6.55 1.6
r via2 6.2 1.26 6.48 1.54
r via3 3.04 6.08 3.36 6.40
r m4 2.9 5.85 3.5 6.45

# Transmission gate of the ladder unit: nfet below, pfet above, two fingers each sharing the drain.
# Every size shares one row: nfet, pfet, stubs and ties sit where the widest switch needs them.
set ln $tg_nl
set lp $tg_pl
set wn_max [expr {max($tap_nw, $root_nw) / 2.0}]
set wp_max [expr {max($tap_pw, $root_pw) / 2.0}]
set yp [expr {$wn_max + 0.8}]
set pg1 0.29
set pd [expr {$pg1 + $lp}]
set pg2 [expr {$pd + 0.32}]
set ps [expr {$pg2 + $lp}]
set pe [expr {$ps + 0.29}]
set xd [expr {($pd + $pg2) / 2.0}]
set ax [expr {$pe + 0.19}]
set gnx -0.265
set gpx [expr {$pe + 0.69}]
set gbar_max [expr {$yp + $wp_max + 0.13}]
set sw_via [expr {$yp + $wp_max + 1.2}]
set sw_pins [list $gnx $gpx $ax $xd]
set sw_width [expr {$gpx + 0.9}]
set sw_vss -0.95
set sw_vdd [expr {$gbar_max + 0.7}]
set sw_well [list -0.18 [expr {$yp - 0.18}] [expr {$sw_width - 0.18}] [expr {$sw_vdd + 0.38}]]

proc switch_cell {name nw pw} {
    global ln lp yp pg1 pd pg2 ps pe xd ax gnx gpx sw_via
    load $name
    set wn [expr {$nw / 2.0}]
    set wp [expr {$pw / 2.0}]
    # pfet, sources at both ends
    set ytop [expr {$yp + $wp}]
    r pdiff 0 $yp $pe $ytop
    foreach x [list $pg1 $pg2] {
        r poly $x [expr {$yp - 0.13}] [expr {$x + $lp}] [expr {$ytop + 0.13}]
        r pfetlvt $x $yp [expr {$x + $lp}] $ytop
    }
    for {set y [expr {$yp + 0.2}]} {$y + 0.37 <= $ytop} {set y [expr {$y + 0.4}]} {
        foreach x [list 0.145 $xd [expr {$ps + 0.145}]] {
            r pdc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        }
        r mcon [expr {$xd - 0.085}] $y [expr {$xd + 0.085}] [expr {$y + 0.17}]
    }
    r li 0.06 [expr {$yp - 0.3}] 0.23 [expr {$ytop - 0.35}]
    r li [expr {$ps + 0.06}] [expr {$yp - 0.3}] [expr {$ps + 0.23}] [expr {$ytop - 0.35}]
    r li [expr {$xd - 0.085}] [expr {$yp + 0.12}] [expr {$xd + 0.085}] [expr {$ytop - 0.35}]
    # pfet gate bar, contact at the right
    set gbar [expr {$ytop + 0.13}]
    r poly $pg1 $gbar [expr {$gpx + 0.165}] [expr {$gbar + 0.37}]
    r pc [expr {$gpx - 0.085}] [expr {$gbar + 0.12}] [expr {$gpx + 0.085}] [expr {$gbar + 0.29}]
    r li [expr {$gpx - 0.165}] [expr {$gbar + 0.12}] [expr {$gpx + 0.165}] [expr {$gbar + 0.29}]
    r mcon [expr {$gpx - 0.085}] [expr {$gbar + 0.12}] [expr {$gpx + 0.085}] [expr {$gbar + 0.29}]
    # nfet, its drain under the pfet drain
    set ng1 [expr {$xd - 0.16 - $ln}]
    set ng2 [expr {$xd + 0.16}]
    set ns1 [expr {$ng1 - 0.29}]
    set ne [expr {$ng2 + $ln + 0.29}]
    r ndiff $ns1 0 $ne $wn
    foreach x [list $ng1 $ng2] {
        r poly $x -0.13 [expr {$x + $ln}] [expr {$wn + 0.13}]
        r nfetlvt $x 0 [expr {$x + $ln}] $wn
    }
    set yc [expr {$wn / 2.0 - 0.085}]
    foreach x [list [expr {$ns1 + 0.145}] $xd [expr {$ne - 0.145}]] {
        r ndc [expr {$x - 0.085}] $yc [expr {$x + 0.085}] [expr {$yc + 0.17}]
    }
    r mcon [expr {$xd - 0.085}] $yc [expr {$xd + 0.085}] [expr {$yc + 0.17}]
    r li [expr {$xd - 0.085}] [expr {$yc - 0.08}] [expr {$xd + 0.085}] [expr {$yc + 0.25}]
    # sources of both to the tap side
    set bar [expr {$yp - 0.3}]
    r li [expr {$ns1 + 0.06}] [expr {$yc - 0.08}] [expr {$ns1 + 0.23}] [expr {$bar + 0.17}]
    r li [expr {$ne - 0.23}] [expr {$yc - 0.08}] [expr {$ne - 0.06}] [expr {$bar + 0.17}]
    r li 0.06 $bar [expr {$ax + 0.085}] [expr {$bar + 0.17}]
    r mcon [expr {$ax - 0.085}] $bar [expr {$ax + 0.085}] [expr {$bar + 0.17}]
    # nfet gate bar, contact at the left
    r poly [expr {$gnx - 0.185}] -0.45 [expr {$ng2 + $ln}] -0.13
    r pc [expr {$gnx - 0.085}] -0.37 [expr {$gnx + 0.085}] -0.20
    r li [expr {$gnx - 0.165}] -0.37 [expr {$gnx + 0.165}] -0.20
    r mcon [expr {$gnx - 0.085}] -0.37 [expr {$gnx + 0.085}] -0.20
    # M1 up to the stubs: nfet gate, drain side, tap side, pfet gate
    foreach {x y0} [list $gnx -0.43 $xd [expr {$yc - 0.06}] $ax [expr {$bar - 0.06}] $gpx [expr {$gbar + 0.06}]] {
        r m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$sw_via - 0.16}]
        r m1 [expr {$x - 0.16}] [expr {$sw_via - 0.16}] [expr {$x + 0.16}] [expr {$sw_via + 0.16}]
        r via1 [expr {$x - 0.13}] [expr {$sw_via - 0.13}] [expr {$x + 0.13}] [expr {$sw_via + 0.13}]
    }
}
switch_cell switch_tap $tap_nw $tap_pw
switch_cell switch_root $root_nw $root_pw

# The top cell
load dac_array
set ox 0
set oy 0

# unit of each place: xor of row and column bits keeps every group's centroid near the centre
proc unit_at {row col} {
    set r [expr {7 - $row}]
    set b5 [expr {($r & 1) ^ ($col & 1)}]
    set b4 [expr {(($r >> 1) & 1) ^ (($col >> 1) & 1)}]
    set b3 [expr {(($r >> 2) & 1) ^ (($col >> 2) & 1)}]
    return [expr {32*$b5 + 16*$b4 + 8*$b3 + 4*($r & 1) + 2*(($r >> 1) & 1) + (($r >> 2) & 1)}]
}

set side [expr {$tiles * $pitch}]
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out
set places [open $out/unit_places.txt w]
for {set tr 0} {$tr < $tiles} {incr tr} {
    for {set tc 0} {$tc < $tiles} {incr tc} {
        set x [expr {$tc * $pitch}]
        set y [expr {$tr * $pitch}]
        if {$tr == 0 || $tc == 0 || $tr == $tiles - 1 || $tc == $tiles - 1} {
            place dummy $x $y
            continue
        }
        set row [expr {$tr - 1}]
        set col [expr {$tc - 1}]
        set u [unit_at $row $col]
        puts $places "$u $row $col"
        set xt [expr {$x + $track0 + $track_pitch * $row}]
        if {$u == 63} {
            place ladder_cap $x $y
            set ladder_track $xt
            r m1 [expr {$xt - 0.115}] [expr {$bottom_y - 0.3}] [expr {$xt + 0.115}] [expr {$y + 3.03}]
            continue
        }
        place unit $x $y
        r mcon [expr {$xt - 0.085}] [expr {$y + 2.545}] [expr {$xt + 0.085}] [expr {$y + 2.715}]
        r m1 [expr {$xt - 0.115}] $port_y [expr {$xt + 0.115}] [expr {$y + 2.775}]
        tag U$u m1 $xt [expr {$port_y + 0.2}]
    }
}

close $places

# TOP: the plates joined to each other directly by their fingers, with no strap over the rails
# or beside the dummy ring, whose plates are VREFN: every metal4 wire there charges TOP against a
# fixed net and attenuates the step. One strap leaves the top row between two dummies for the port.
set x [expr {($exit_col + 2) * $pitch}]
set y [expr {($tiles - 2) * $pitch}]
r m4 [expr {$x - $strap}] [expr {$y + 3.2}] [expr {$x + $strap}] [expr {$side + 0.6}]
tag TOP m4 $x [expr {$side + 0.3}]

# VSS, VREFN and VREFP buses on both sides, fed by the rails of every row
set buses {VSS -1.5 VREFN -3.0 VREFP -4.5}
foreach {net x0} $buses {
    foreach x [list $x0 [expr {$side - $x0 - 1.0}]] {
        r m3 $x 0 [expr {$x + 1.0}] $side
        for {set tr 0} {$tr < $tiles} {incr tr} {
            set y [expr {$tr * $pitch}]
            switch $net {
                VSS {
                    if {$tr == 0} { r via2 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 0.7}] }
                    r via2 [expr {$x + 0.1}] [expr {$y + $pitch - 0.7}] [expr {$x + 0.9}] [expr {$y + $pitch + 0.7 - ($tr == $tiles - 1) * 0.8}]
                }
                VREFN { r via2 [expr {$x + 0.1}] [expr {$y + 1.26}] [expr {$x + 0.9}] [expr {$y + 1.54}] }
                VREFP { r via2 [expr {$x + 0.1}] [expr {$y + 4.36}] [expr {$x + 0.9}] [expr {$y + 4.64}] }
            }
        }
    }
    tag $net m3 [expr {$x0 + 0.5}] [expr {$side / 2.0 + 3.0}]
}
# rails out to the buses
for {set tr 0} {$tr < $tiles} {incr tr} {
    set y [expr {$tr * $pitch}]
    foreach {x1 x2} [list -4.5 0 $side [expr {$side + 4.5}]] {
        r m2 $x1 [expr {$y + 1.2}] $x2 [expr {$y + 1.6}]
        r m2 $x1 [expr {$y + 4.3}] $x2 [expr {$y + 4.7}]
        r m2 $x1 [expr {$y + 6.2}] $x2 [expr {$y + $pitch + 0.8 - ($tr == $tiles - 1) * 0.8}]
        if {$tr == 0} { r m2 $x1 $y $x2 [expr {$y + 0.8}] }
    }
}

# Ladder unit's switches, left of the array: kit cells, then the gates, under a channel of one M1 track per net
set bx [expr {-8.0 - 95.0}]
set by [expr {$pitch + 0.95}]
set ox $bx
set oy $by
set nets {}
foreach net {T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3} { lappend nets $net }
foreach gate $ladder_gates {
    foreach {pin net} [lindex $gate 1] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
}
foreach sw $ladder_switches {
    foreach net [lrange $sw 1 end] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
}
set channel 6.0
set chan_pitch 0.5
proc track_y {net} {
    global nets channel chan_pitch
    return [expr {$channel + $chan_pitch * [lsearch $nets $net]}]
}
# pin places of the kit cells: li pin, M1 pad height
set pin_at {
    inv_1 {A {0.485 1.195} Y {0.935 1.9}}
    nand2_1 {A {1.10 1.2} B {0.26 1.19} Y {0.70 1.9}}
}
set stubs {}
set x 0.0
set cell_origin $sw_vss
set taps {}
foreach gate $ladder_gates {
    if {$x == 0.0 || [llength $taps] * 12 < $x} {
        set ox 0
        set oy 0
        place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$bx + $x}] [expr {$by + $cell_origin}]
        lappend taps $x
        set x [expr {$x + 0.46}]
    }
    set kind [lindex $gate 0]
    set ox 0
    set oy 0
    place sky130_fd_sc_hd__$kind [expr {$bx + $x}] [expr {$by + $cell_origin}]
    set ox $bx
    set oy $by
    foreach {pin net} [lindex $gate 1] {
        lassign [dict get [dict get $pin_at $kind] $pin] px py
        set px [expr {$x + $px}]
        set py [expr {$cell_origin + $py}]
        r mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
        r m1 [expr {$px - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.16}] [expr {$py + 0.16}]
        r via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
        r m2 [expr {$px - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.16}] [expr {$py + 0.16}]
        lappend stubs $px $py $net
    }
    set x [expr {$x + 1.38}]
}
set cells_end $x
# rails of the kit cells, out to the left
r m1 -2.0 [expr {$cell_origin - 0.24}] $cells_end [expr {$cell_origin + 0.24}]
r m1 -2.0 [expr {$cell_origin + 2.48}] $cells_end [expr {$cell_origin + 2.96}]
tag VDD m1 -1.5 [expr {$cell_origin + 2.72}]
# gap between the kit cells' well and the switches' well, also the ladder bottom's way down
set sw_start [expr {$cells_end + 3.4}]
set drop_x [expr {$cells_end + 1.9}]
set x $sw_start
foreach sw $ladder_switches {
    set ox 0
    set oy 0
    place [lindex $sw 0] [expr {$bx + $x}] $by
    set ox $bx
    set oy $by
    foreach px $sw_pins net [lrange $sw 1 end] {
        lappend stubs [expr {$x + $px}] $sw_via $net
    }
    set x [expr {$x + $sw_width}]
}
set sw_end $x
# switch wells and ties
r nwell [expr {$sw_start + [lindex $sw_well 0]}] [lindex $sw_well 1] [expr {$sw_end - $sw_width + [lindex $sw_well 2]}] [lindex $sw_well 3]
r psd [expr {$sw_start - 0.6}] [expr {$sw_vss - 0.25}] [expr {$sw_end - 0.3}] [expr {$sw_vss + 0.25}]
r nsd [expr {$sw_start + 0.2}] [expr {$sw_vdd - 0.2}] [expr {$sw_end - 0.5}] [expr {$sw_vdd + 0.2}]
for {set t [expr {$sw_start - 0.4}]} {$t < $sw_end - 0.6} {set t [expr {$t + 0.5}]} {
    r psc $t [expr {$sw_vss - 0.085}] [expr {$t + 0.17}] [expr {$sw_vss + 0.085}]
}
for {set t [expr {$sw_start + 0.4}]} {$t < $sw_end - 0.8} {set t [expr {$t + 0.5}]} {
    r nsc $t [expr {$sw_vdd - 0.085}] [expr {$t + 0.17}] [expr {$sw_vdd + 0.085}]
}
r li [expr {$cells_end + 0.3}] [expr {$sw_vss - 0.15}] [expr {$sw_end - 0.3}] [expr {$sw_vss + 0.15}]
r li [expr {$cells_end + 0.3}] [expr {$sw_vdd - 0.15}] [expr {$sw_end - 0.5}] [expr {$sw_vdd + 0.15}]
# join the kit cells' rails to the switch ties
r mcon [expr {$cells_end + 0.4}] [expr {$sw_vss - 0.085}] [expr {$cells_end + 0.57}] [expr {$sw_vss + 0.085}]
r m1 $cells_end [expr {$cell_origin - 0.24}] [expr {$cells_end + 0.8}] [expr {$cell_origin + 0.24}]
r m1 [expr {$cells_end + 0.3}] [expr {$cell_origin + 2.48}] [expr {$cells_end + 0.8}] [expr {$sw_vdd + 0.15}]
r mcon [expr {$cells_end + 0.4}] [expr {$sw_vdd - 0.085}] [expr {$cells_end + 0.57}] [expr {$sw_vdd + 0.085}]
r m1 $cells_end [expr {$cell_origin + 2.48}] [expr {$cells_end + 0.8}] [expr {$cell_origin + 2.96}]
# switch ties to the array's VSS rail
r mcon [expr {$sw_end - 0.9}] [expr {$sw_vss - 0.085}] [expr {$sw_end - 0.73}] [expr {$sw_vss + 0.085}]
r m1 [expr {$sw_end - 1.0}] [expr {$sw_vss - 0.24}] [expr {$sw_end + 0.4}] [expr {$sw_vss + 0.24}]
r via1 [expr {$sw_end + 0.05}] [expr {$sw_vss - 0.13}] [expr {$sw_end + 0.31}] [expr {$sw_vss + 0.13}]
r m1 [expr {$sw_end + 0.02}] [expr {$sw_vss - 0.16}] [expr {$sw_end + 0.40}] [expr {$sw_vss + 0.24}]
set ox 0
set oy 0
r m2 [expr {$bx + $sw_end}] [expr {$pitch - 0.8}] -4.5 [expr {$pitch + 0.8}]

# channel: one track per net, and a stub from each pin to its track
set ox $bx
set oy $by
set chan_end [expr {$sw_end + 0.5}]
foreach net $nets {
    set y [track_y $net]
    r m1 -1.0 [expr {$y - 0.16}] $chan_end [expr {$y + 0.16}]
    if {[regexp {^[TC]\d+$} $net]} { tag $net m1 -0.8 $y }
}
foreach {px py net} $stubs {
    set y [track_y $net]
    r m2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $y
    r m2 [expr {$px - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.16}] [expr {$py + 0.16}]
    r m2 [expr {$px - 0.16}] [expr {$y - 0.16}] [expr {$px + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$px - 0.13}] [expr {$y - 0.13}] [expr {$px + 0.13}] [expr {$y + 0.13}]
}
# ladder bottom: down through the gap, under the ring to its track
set y [track_y BOTTOM]
r via1 [expr {$drop_x - 0.13}] [expr {$y - 0.13}] [expr {$drop_x + 0.13}] [expr {$y + 0.13}]
r m2 [expr {$drop_x - 0.16}] [expr {$bottom_y - $by - 0.16}] [expr {$drop_x + 0.16}] [expr {$y + 0.16}]
set ox 0
set oy 0
r m2 [expr {$bx + $drop_x - 0.16}] [expr {$bottom_y - 0.16}] [expr {$ladder_track + 0.16}] [expr {$bottom_y + 0.16}]
r via1 [expr {$ladder_track - 0.13}] [expr {$bottom_y - 0.13}] [expr {$ladder_track + 0.13}] [expr {$bottom_y + 0.13}]
r m1 [expr {$ladder_track - 0.16}] [expr {$bottom_y - 0.16}] [expr {$ladder_track + 0.13}] [expr {$bottom_y + 0.16}]

# write the layout
select top cell
gds write $out/dac_array.gds
puts "wrote $out/dac_array.gds"
quit -noprompt
