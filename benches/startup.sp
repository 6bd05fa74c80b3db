* andante startup bench

* supplies ramp from zero in 2 us with CLK high and RST_N low; reset is released at 3 us
* and the first two conversions sample bin centres of codes 700 and 320
vsup vdd_src 0 pwl(0 0 2u {vdd})
vref vref_src 0 pwl(0 0 2u {vref})
vinp inp_src 0 pwl(0 0.8208984 3900n 0.8208984 3901n 0.3755859)
vinn inn_src 0 pwl(0 0.3791016 3900n 0.3791016 3901n 0.8244141)

* CLK follows the ramping supply until the first sample edge at 3.4 us
vclk s_clk 0 pulse({vdd} 0 3400n 1n 1n 750n 1u)
vrst s_rst_n 0 pwl(0 0 3u 0 3.001u {vdd})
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
tran 1n 5.15u 0 $max_step
.endc
.include $ROOT/benches/write_codes.spice
.end
