Supply decap capacitance and damping

* feed the decap from an AC source between VDD and VSS
vvss vss 0 0
vvdd vdd vss dc {vdd} ac 1

xdecap vdd vss supply_decap

.control
set num_threads=1
* three points, of which two count: 1 MHz, where the damping resistor does not count, and 2 GHz, the ringing
* frequency of the package without the decap
ac lin 3 1meg 2g
let admittance = -i(vvdd)
let capacitance_pf = 1e12*imag(admittance[0])/(2*pi*1e6)
let damping_ohm = real(1/admittance[2])
print capacitance_pf damping_ohm

* report the simulator's own time
rusage all
.endc
.end
