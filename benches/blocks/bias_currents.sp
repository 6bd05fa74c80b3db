bias supply current and one timer mirror unit

vbias vdd_bias 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* feed the bias from its own source to read its current
xbias vbp vbn vdd_bias vss bias

* load VBP with the comparator, latch held in reset
xclk vdd vss vss vdd vdd ckc sky130_fd_sc_hd__inv_1
vcm cm 0 0.6
xcmp cm cm ckc dec ready vbp vdd vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0

* load VBN with one unit, the W 1 L 2 nfet of the VBN diode
xtimer timer_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtimer timer_drain 0 {vdd/2}

.control
set num_threads=1
save vbias#branch vtimer#branch vbp vbn
tran 1n 200n

* average the settled currents and bias voltages
let supply = 1
let unit = 1
let level_p = -1
let level_n = -1
meas tran supply avg vbias#branch from=150n to=200n
meas tran unit avg vtimer#branch from=150n to=200n
meas tran level_p avg v(vbp) from=150n to=200n
meas tran level_n avg v(vbn) from=150n to=200n
if supply > 0 or unit > 0 or level_p < 0 or level_n < 0
  echo "a measure found nothing"
  quit 1
end
let bias_ua = -supply * 1e6
let timer_unit_ua = -unit * 1e6
let vbp_v = level_p
let vbn_v = level_n
print bias_ua timer_unit_ua vbp_v vbn_v

* report the simulator's own time
rusage all
.endc
.end
