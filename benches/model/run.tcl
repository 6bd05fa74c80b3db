# The model bench at one corner
#
# Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_TEMP set; SIGNOFF_SEED, set only in a mismatch run, seeds the draws, else seed 1. First the block simulations (blocks.tcl) write the
# corner's parameters into SIGNOFF_DIR/blocks; then the real-number model, built by
# `make model`, runs the MCU's calibration, the assignment search and the conversions of the
# 20 array draws (model/analysis.py) in SIGNOFF_DIR/draws. Both print 'name = value' lines,
# which are the bench's figures; a failure of either exits non-zero.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 2
    }
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
set binary [file join $root build model obj Vmodel_bench]
if {![file executable $binary]} {
    puts stderr "model bench: no model binary $binary (make model)"
    exit 1
}
set blocks [file join $env(SIGNOFF_DIR) blocks]
set draws [file join $env(SIGNOFF_DIR) draws]
file mkdir $blocks $draws

# each step's output goes to the bench's log as it is printed
if {[catch {exec tclsh [file join $root benches model blocks.tcl] $blocks \
                $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) >@ stdout 2>@ stderr}]} {
    puts stderr "model bench: the block simulations failed"
    exit 1
}
if {[catch {exec python3 [file join $root model analysis.py] [file join $blocks parameters.txt] $draws \
                --seed $seed --temperature $env(SIGNOFF_TEMP) --binary $binary \
                >@ stdout 2>@ stderr}]} {
    puts stderr "model bench: the model's analysis failed"
    exit 1
}
