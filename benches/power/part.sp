* andante power bench, one part of the logic as kit cells

* part @PART@ of the synthesised logic as kit cells on its own supply, the rest of it in
* Icarus; power over the first 1 MS/s period after reset, from the start of its track phase,
* drawn from VDD, from the reference and by the part, and the code of that conversion
.include "@HEADER@"
.include "@NETLIST@"

vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
vinp inp_src 0 0.8208984
vinn inn_src 0 0.3791016

vclk s_clk 0 pulse({vdd} 0 400n 1n 1n 750n 1u)
vrst s_rst_n 0 pwl(0 0 100n 0 101n {vdd})
vrange s_range 0 0
vtest s_test 0 0
vdelay0 s_delay0 0 0
vdelay1 s_delay1 0 0
vsclk s_sclk 0 0
vsen s_sen 0 0
vsin s_sin 0 0

.include "@PART_SPICE@"
.include "@HARNESS@"

.control
set num_threads=1
save i(vsup) i(vref) i(v.xadc.xlogic.vpart) v(vdd_src) v(vref_src) v(clk) v(inp_src) v(inn_src) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 1.15u 0 $max_step

* average the power drawn from each source over the period, and the part's share of VDD's
let supply_power = -v(vdd_src) * i(vsup)
let reference_power = -v(vref_src) * i(vref)
let part_power = v(vdd_src) * i(v.xadc.xlogic.vpart)
meas tran supply_w avg supply_power from=0.15u to=1.15u
meas tran reference_w avg reference_power from=0.15u to=1.15u
meas tran part_w avg part_power from=0.15u to=1.15u
let vdd_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let part_uw = part_w * 1e6
print vdd_uw reference_uw part_uw
.endc
.include "@WRITE_CODES@"
.end
