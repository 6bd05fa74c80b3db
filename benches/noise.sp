comparator input-referred noise, estimated from .noise on the preamplifier

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* hold the latch in reset through a kit inverter
xclk vdd vss vss vdd vdd ckc sky130_fd_sc_hd__inv_1

* tie each input to AC ground through one kit MIM the size of 64 units
vsp drive_p 0 dc 0 ac 0.5
vsn drive_n 0 dc 0 ac 0.5 180
xcp drive_p inp sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xcn drive_n inn sky130_fd_pr__cap_mim_m3_1 w=41 l=41

* Bias the floating top plates with noiseless resistors, because the
* top plates have no resistive path in a conversion.
vcm cm 0 0.6
rbp cm inp 1g noisy=0
rbn cm inn 1g noisy=0

xcmp inp inn ckc dec ready vbp vdd vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0

* load DEC and READY with logic input buffers
xdecload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_1
xrdyload ready vss vss vdd vdd ready_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* use the SPARSE solver even where KLU is the default, since KLU breaks .noise
option sparse
save inp inn xcmp.pre_p xcmp.pre_n

* measure the low-frequency differential gain, gate to output
ac dec 10 10k 1g
let gain = abs(v(xcmp.pre_p) - v(xcmp.pre_n)) / abs(v(inp) - v(inn))
let low_gain = -1
meas ac low_gain find gain at=100k
if low_gain < 0
  echo "the gain measure found nothing"
  quit 1
end
set gain_text = "$&low_gain"

* integrate the output noise from 1 kHz to 10 GHz
delete all
noise v(xcmp.pre_p, xcmp.pre_n) vsp dec 20 1k 10g
setplot noise2
let preamp_gain = $gain_text
let output_noise_uv = onoise_total * 1e6
let input_noise_uv = onoise_total / preamp_gain * 1e6
let comparator_lsb = onoise_total / preamp_gain / 2.34375e-3
echo "note: the latch noise is left out, so comparator_lsb is an estimate"
print preamp_gain output_noise_uv input_noise_uv comparator_lsb

* report the simulator's own time
rusage all
.endc
.end
