preamplifier gain, time constant and current, loaded by the latch

vdd vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* hold the latch in reset through a kit inverter
xclk vdd vss vss vdd vdd ckc sky130_fd_sc_hd__inv_1

* couple each input through one kit MIM the size of 64 units
vsp drive_p 0 dc 0 ac 0.5
vsn drive_n 0 dc 0 ac 0.5 180
xcp drive_p inp sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xcn drive_n inn sky130_fd_pr__cap_mim_m3_1 w=41 l=41

* bias the floating top plates at the input common mode
vcm cm 0 0.6
rbp cm inp 1g noisy=0
rbn cm inn 1g noisy=0

* feed the comparator from its own source to read its current
xcmp inp inn ckc dec ready vbp vdd_cmp vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0

* load DEC and READY with logic input buffers
xdecload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_1
xrdyload ready vss vss vdd vdd ready_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vcmp#branch xcmp.pre_p xcmp.pre_n inp inn

* Take the idle current from a transient, because a failed operating
* point would silently leave the set-reset latch metastable.
tran 1n 100n
let idle = 1
let level = -1
meas tran idle avg vcmp#branch from=80n to=100n
meas tran level avg v(xcmp.pre_p) from=80n to=100n
if idle > 0 or level < 0
  echo "a measure found nothing"
  quit 1
end
let preamp_ua = -idle * 1e6
let output_level = level
print preamp_ua output_level

* measure the differential gain, gate to output, and its corner
ac dec 20 10k 10g
let gain = abs(v(xcmp.pre_p) - v(xcmp.pre_n)) / abs(v(inp) - v(inn))
let low_gain = -1
meas ac low_gain find gain at=100k
let corner = low_gain / sqrt(2)
let f3db = -1
meas ac f3db when gain=corner fall=1
if low_gain < 0 or f3db < 0
  echo "a measure found nothing"
  quit 1
end
let preamp_gain = low_gain
let preamp_tau_ns = 1e9 / (2 * pi * f3db)
print preamp_gain preamp_tau_ns

* report the simulator's own time
rusage all
.endc
.end
