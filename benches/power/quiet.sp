* andante power bench, one quiet part of the logic as kit cells

* part @PART@ of the synthesised logic: cells whose every input holds still while the power
* bench converts (the map register and what decodes it alone), as kit cells on their own
* supply, the rest of the logic in Icarus; the held pins as that bench holds them, the moving
* pins low. The part's power is its leakage, averaged after reset as the bench's window is.
.include "@HEADER@"
.include "@NETLIST@"

vsup VDD 0 {vdd}
vss VSS 0 0
vrst RST_N 0 pwl(0 0 100n 0 101n {vdd})
vtrack TRACK 0 0
vready READY 0 0
vforce FORCE 0 0
vdec DEC 0 0
vrange RANGE 0 0
vtest TEST 0 0
vsclk SCAN_CLK 0 0
vsen SCAN_EN 0 0
vsin SCAN_IN 0 0

.include "@PART_SPICE@"
@LOGIC@

.control
set num_threads=1
save v(VDD) i(v.xlogic.vpart)
* from the operating point, where the rest's outputs stand low until its first step: a start
* from rest (uic) left the part's stacked nodes charging through leakage and read 2.2 times the
* leakage of the same part run while the macro converts
tran 1n 250n 0 $max_step

* the part's share of VDD after reset
let part_power = v(VDD) * i(v.xlogic.vpart)
meas tran part_w avg part_power from=150n to=250n
let part_uw = part_w * 1e6
print part_uw

* report the simulator's own time and memory
rusage all
.endc
.end
