# Generates doc/layout_dac_array.png, the plan of the drawn DAC array, from build/layout/dac_array.gds
# tclsh layout/plot.tcl [gds] [png]; Magic flattens the layout to CIF, this script paints its boxes

lassign $argv gds png
if {$gds eq ""} { set gds build/layout/dac_array.gds }
if {$png eq ""} { set png doc/layout_dac_array.png }
set px_per_um 5.0

# flat CIF from Magic
set work [file dirname $gds]
set script [file join $work plot_cif.tcl]
set file [open $script w]
puts $file "gds read [file normalize $gds]\nload dac_array\nflatten dac_array_flat\nload dac_array_flat\ncif write [file normalize [file join $work dac_array_flat]]\nquit -noprompt"
close $file
exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script > [file join $work plot_cif.log] 2>@1
set file [open [file join $work dac_array_flat.cif]]
set cif [read $file]
close $file

# layers bottom up, with colour and opacity
set styles {
    NWELL {200 200 150 0.35} DIFF {40 160 40 0.7} TAP {40 120 40 0.7} POLY {220 40 40 0.7}
    LI {120 60 200 0.5} MET1 {40 90 230 0.45} MET2 {230 100 180 0.45} MET3 {40 200 200 0.45}
    CAPM {140 90 40 0.5} MET4 {240 200 40 0.35}
}
set scale 1.0
regexp {DS 1 (\d+) (\d+);} $cif -> a b
set scale [expr {double($a) / $b / 100.0}]
set boxes {}
set layer ""
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach line [split $cif "\n"] {
    if {[regexp {^L (\w+);} $line -> layer]} continue
    if {![dict exists $styles $layer]} continue
    if {[regexp {^\s*B (\d+) (\d+) (-?\d+) (-?\d+)} $line -> w h cx cy]} {
        set x1 [expr {($cx - $w / 2.0) * $scale}]
        set y1 [expr {($cy - $h / 2.0) * $scale}]
        set x2 [expr {($cx + $w / 2.0) * $scale}]
        set y2 [expr {($cy + $h / 2.0) * $scale}]
        lappend boxes $layer $x1 $y1 $x2 $y2
        set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
    }
}
set width [expr {int(($xmax - $xmin + 2) * $px_per_um)}]
set height [expr {int(($ymax - $ymin + 2) * $px_per_um)}]

# paint layer by layer over white
array set image {}
foreach name [dict keys $styles] {
    lassign [dict get $styles $name] r g b alpha
    foreach {layer x1 y1 x2 y2} $boxes {
        if {$layer ne $name} continue
        set c1 [expr {int(($x1 - $xmin + 1) * $px_per_um)}]
        set c2 [expr {max($c1 + 1, int(($x2 - $xmin + 1) * $px_per_um))}]
        set r1 [expr {int(($ymax - $y2 + 1) * $px_per_um)}]
        set r2 [expr {max($r1 + 1, int(($ymax - $y1 + 1) * $px_per_um))}]
        for {set row $r1} {$row < $r2} {incr row} {
            for {set col $c1} {$col < $c2} {incr col} {
                set key $row,$col
                lassign [expr {[info exists image($key)] ? $image($key) : {255 255 255}}] or og ob
                set image($key) [list [expr {int($or + ($r - $or) * $alpha)}] [expr {int($og + ($g - $og) * $alpha)}] [expr {int($ob + ($b - $ob) * $alpha)}]]
            }
        }
    }
}

# PNG: filter 0 on each row, one IDAT
proc chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}
set raw ""
for {set row 0} {$row < $height} {incr row} {
    set line [binary format c 0]
    for {set col 0} {$col < $width} {incr col} {
        set key $row,$col
        if {[info exists image($key)]} {
            append line [binary format c3 $image($key)]
        } else {
            append line [binary format c3 {255 255 255}]
        }
    }
    append raw $line
}
set out [open $png wb]
puts -nonewline $out [binary format c8 {137 80 78 71 13 10 26 10}]
puts -nonewline $out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [chunk IEND ""]
close $out
puts "wrote $png, $width x $height"
