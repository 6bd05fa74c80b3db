* andante dc bench

* 16 DC inputs across 95% of full scale near the centres of codes 40 to 985, each at least
* 0.3 LSB from every transition of the model's transfer at its corner, then one input exactly on
* the ideal lower transition of code 481, for the conversion time only. That input lies 0.35 to
* 0.47 LSB from the model's transitions at the three corners, so its conversion is an ordinary
* one: no DC input forces a trial on transistors, which needs a last residue within about
* e^-(30 ns / tau) of zero
vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
.include $ROOT/benches/dc_inputs.spice

* 250 ns track phases and 362.5 ns low phases (1.63 MS/s), the first sample edge at 0.4 us,
* reset released at 0.1 us
vclk s_clk 0 pulse({vdd} 0 400n 1n 1n 362.5n 612.5n)
vrst s_rst_n 0 pwl(0 0 100n 0 101n {vdd})
vrange s_range 0 0
vtest s_test 0 0
vdelay0 s_delay0 0 0
vdelay1 s_delay1 0 0
vsclk s_sclk 0 0
vsen s_sen 0 0
vsin s_sin 0 0

.include $ROOT/spice/andante_logic_cosim.spice
.include $ROOT/benches/harness.spice

.control
set num_threads=1
save v(clk) v(inp_src) v(inn_src) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(refp) v(refn) v(xadc.ckc)
tran 1n 10.5625u 0 $max_step

* the reference at the macro's pins and the comparator clock, for the reference's recovery
let refp = v(refp)
let refn = v(refn)
let ckc = v(xadc.ckc)
set wr_singlescale
set wr_vecnames
wrdata reference.txt clk refp refn ckc
.endc
.include $ROOT/benches/write_codes.spice
.end
