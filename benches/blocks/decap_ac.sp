Reference decap capacitance

* feed the decap from an AC source
vrefn vrefn 0 0
vrefp vrefp vrefn dc {vref} ac 1

xdecap vrefp vrefn 0 reference_decap

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance_pf = -1e12*imag(i(vrefp))/(2*pi*1e6)
print capacitance_pf

* report the simulator's own time
rusage all
.endc
.end
