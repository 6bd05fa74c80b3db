# Model codes of the dc bench's inputs

# Run after the dc bench's codes: on nominal devices, at each corner, the block simulations give
# the model its parameters from this run's own header and cells, the model converts the sixteen
# linearity inputs that the transistors converted, and the largest code difference is printed.
# The seventeenth input sits on a transition, where a code compares nothing.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches codes.tcl]

namespace eval agree {}

proc agree::fail {message} {
    puts stderr "agree: $message"
    exit 1
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set deck [file join $directory run.sp]
if {![file readable $deck]} {
    agree::fail "no deck $deck"
}
set handle [open $deck r]
set text [read $handle]
close $handle

# compare on nominal devices only: the model's parameters carry no mismatch draw of their own.
# The agreement row judges tt; the other corners print the same figure, with their own
# block simulations, for the record.
if {![regexp -line {^\.param MC_MM_SWITCH=0$} $text]} {
    puts "agree: model agreement is taken on nominal devices; this run at $corner is a mismatch sample"
    exit 0
}

# split this run's deck into its header and its cells
set header {}
set found 0
foreach line [split $text "\n"] {
    if {[string match -nocase ".include cells.spice" [string trim $line]]} {
        set found 1
        break
    }
    lappend header $line
}
if {!$found} {
    agree::fail "$deck has no .include cells.spice line"
}
set work [file join $directory model]
file mkdir $work
set header_path [file join $work header.spice]
set handle [open $header_path w]
puts $handle [join $header "\n"]
close $handle

# simulate the blocks at this corner
puts "agree: block simulations in $work"
if {[catch {exec tclsh [file join $root benches model blocks.tcl] [file join $work blocks] \
                $header_path [file join $directory cells.spice] 2>@1} output]} {
    puts $output
    agree::fail "the block simulations failed"
}
set parameters [file join $work blocks parameters.txt]
if {![file readable $parameters]} {
    agree::fail "the block simulations wrote no $parameters"
}

# convert the transistors' inputs with the model, on the reset map and without noise
set records [codes::conversions [codes::read_table [file join $directory codes.txt]] $vdd]
if {[llength $records] != 17} {
    agree::fail "[llength $records] transistor conversions, not 17"
}
set records [lrange $records 0 15]
set jobs [file join $work agree.jobs]
set handle [open $jobs w]
puts $handle "params $parameters\nnoise 0\nrange 0"
foreach record $records {
    lassign $record - vd code
    if {$code eq "none"} {
        agree::fail "a transistor conversion gave no code"
    }
    puts $handle [format "convert %.9e" $vd]
}
close $handle
set binary [file join $root build model obj Vmodel_bench]
set result [file join $work agree.out]
if {[catch {exec $binary +jobs=$jobs +out=$result 2>@1} output]} {
    puts $output
    agree::fail "the model stopped"
}
set handle [open $result r]
set model_codes {}
foreach line [split [read $handle] "\n"] {
    if {[regexp {^code (\d+)$} $line -> code]} {
        lappend model_codes $code
    }
}
close $handle
if {[llength $model_codes] != 16} {
    agree::fail "the model gave [llength $model_codes] codes, not 16"
}

# compare code by code
set worst 0
foreach record $records model_code $model_codes {
    lassign $record - vd code
    set difference [expr {abs($model_code - $code)}]
    set worst [expr {max($worst, $difference)}]
    puts [format "agree: vd %+.5f V, transistors %d, model %d" $vd $code $model_code]
}
puts "model_diff_lsb = $worst"
