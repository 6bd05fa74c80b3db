Reference ladder current, tap resistance and noise

* feed the reference pins through the package
vrefp_source vrefp_ideal 0 dc {vref} ac 1
rrefp vrefp_ideal vrefp_package 10
lrefp vrefp_package vrefp 2n
vrefn_source vrefn_ideal 0 0
rrefn vrefn_ideal vrefn_package 10
lrefn vrefn_package vrefn 2n

* load the reference with the decap and one ladder
xdecap vrefp vrefn 0 reference_decap
xladder vrefp vrefn l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 0 reference_ladder

* probe the mid tap with a current, zero until the AC run
iprobe 0 l8 dc 0 ac 0

.control
set num_threads=1

* measure the ladder current
op
let current_ua = -1e6*i(vrefp_source)
print current_ua

* measure the mid-tap source resistance with a unit AC current
alter vrefp_source ac = 0
alter iprobe ac = 1
ac lin 1 1k 1k
let mid_resistance_kohm = 1e-3*mag(v(l8))
print mid_resistance_kohm

* measure the thermal noise of the mid tap
alter vrefp_source ac = 1
alter iprobe ac = 0
noise v(l8) vrefp_source lin 1 1k 1k
setplot noise1
let mid_noise_nv = 1e9*onoise_spectrum
print mid_noise_nv

* report the simulator's own time
rusage all
.endc
.end
