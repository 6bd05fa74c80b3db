* andante ripple bench

* RANGE from the parameter adc_range; two inputs at bin centres
* (codes 200 and 800 in RANGE 0, 380 and 650 in RANGE 1), alternating every conversion and
* changing as CLK rises
.param vd_a = {adc_range > 0.5 ? -0.3082031 : -0.7300781}
.param vd_b = {adc_range > 0.5 ? 0.3246094 : 0.6761719}
vinp inp_src 0 pulse({0.6 + vd_a / 2} {0.6 + vd_b / 2} 762.5n 1n 1n 610.5n 1225n)
vinn inn_src 0 pulse({0.6 - vd_a / 2} {0.6 - vd_b / 2} 762.5n 1n 1n 610.5n 1225n)

* 30 mVpp of 5 MHz ripple on the supply after the two quiet conversions
bsup vdd_src 0 v = {vdd} + 0.015 * sin(2 * pi * 5e6 * time) * u(time - 1.375e-6)
vref vref_src 0 {vref}

* clock period 612.5 ns (1.63 MS/s), so the ripple phase at the sample edge steps by 22.5
* degrees and the aggressor's edge phase by 212.5 ns
vclk s_clk 0 pulse({vdd} 0 400n 1n 1n 362.5n 612.5n)
vrst s_rst_n 0 pwl(0 0 100n 0 101n {vdd})
vrange s_range 0 {adc_range * vdd}
vtest s_test 0 0
vdelay0 s_delay0 0 0
vdelay1 s_delay1 0 0
vsclk s_sclk 0 0
vsen s_sen 0 0
vsin s_sin 0 0

* MCU logic beside the macro, from the first disturbed conversion
.param agg_start = 1.375u
.include $ROOT/benches/aggressor.spice

.include $ROOT/spice/andante_logic_cosim.spice
.include $ROOT/benches/harness.spice

.control
set num_threads=1
save v(clk) v(inp_src) v(inn_src) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 11.175u 0 $max_step
.endc
.include $ROOT/benches/write_codes.spice
.end
