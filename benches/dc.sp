* andante dc bench

* 16 DC inputs across 95% of full scale, at bin centres of codes 40 to 985 in steps of 63;
* the eighth (code 481) sits exactly on its lower transition so that the timeout fires
vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
vinp inp_src 0 pwl(
+ 0 0.0474609 1150n 0.0474609 1151n 0.1212891 2150n 0.1212891 2151n 0.1951172 3150n 0.1951172 3151n 0.2689453
+ 4150n 0.2689453 4151n 0.3427734 5150n 0.3427734 5151n 0.4166016 6150n 0.4166016 6151n 0.4904297 7150n 0.4904297 7151n 0.5636719
+ 8150n 0.5636719 8151n 0.6380859 9150n 0.6380859 9151n 0.7119141 10150n 0.7119141 10151n 0.7857422 11150n 0.7857422 11151n 0.8595703
+ 12150n 0.8595703 12151n 0.9333984 13150n 0.9333984 13151n 1.0072266 14150n 1.0072266 14151n 1.0810547 15150n 1.0810547 15151n 1.1548828
+ )
vinn inn_src 0 pwl(
+ 0 1.1525391 1150n 1.1525391 1151n 1.0787109 2150n 1.0787109 2151n 1.0048828 3150n 1.0048828 3151n 0.9310547
+ 4150n 0.9310547 4151n 0.8572266 5150n 0.8572266 5151n 0.7833984 6150n 0.7833984 6151n 0.7095703 7150n 0.7095703 7151n 0.6363281
+ 8150n 0.6363281 8151n 0.5619141 9150n 0.5619141 9151n 0.4880859 10150n 0.4880859 10151n 0.4142578 11150n 0.4142578 11151n 0.3404297
+ 12150n 0.3404297 12151n 0.2666016 13150n 0.2666016 13151n 0.1927734 14150n 0.1927734 14151n 0.1189453 15150n 0.1189453 15151n 0.0451172
+ )

* 250 ns track phases, the first sample edge at 0.4 us, reset released at 0.1 us
vclk s_clk 0 pulse({vdd} 0 400n 1n 1n 750n 1u)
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
tran 1n 16.15u 0 $max_step
.endc
.include $ROOT/benches/write_codes.spice
.end
