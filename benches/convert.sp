* andante convert bench

* a scrambled map is scanned in first, then three DC inputs in each range at
* bin centres (codes 85, 512 and 939 in RANGE 0, then 300, 512 and 724 in RANGE 1),
* across the four DELAY codes
vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
vinp inp_src 0 pwl(0 0.1001953 3150n 0.1001953 3151n 0.6005859 4150n 0.6005859 4151n 1.1009766
+ 5150n 1.1009766 5151n 0.3521484 6150n 0.3521484 6151n 0.6005859 7150n 0.6005859 7151n 0.8490234)
vinn inn_src 0 pwl(0 1.0998047 3150n 1.0998047 3151n 0.5994141 4150n 0.5994141 4151n 0.0990234
+ 5150n 0.0990234 5151n 0.8478516 6150n 0.8478516 6151n 0.5994141 7150n 0.5994141 7151n 0.3509766)

* track through the scan, then 250 ns track phases from 2.15 us; RANGE 1 from the fourth conversion
vclk s_clk 0 pulse({vdd} 0 2400n 1n 1n 750n 1u)
vrst s_rst_n 0 pwl(0 0 100n 0 101n {vdd})
vrange s_range 0 pwl(0 0 5150n 0 5151n {vdd})
vtest s_test 0 0
* DELAY 3, 1 and 2 in RANGE 0, then 0, 3 and 1 in RANGE 1, each set while CLK is high
vdelay0 s_delay0 0 pwl(0 {vdd} 4200n {vdd} 4201n 0 6200n 0 6201n {vdd})
vdelay1 s_delay1 0 pwl(0 {vdd} 3200n {vdd} 3201n 0 4200n 0 4201n {vdd} 5200n {vdd} 5201n 0
+ 6200n 0 6201n {vdd} 7200n {vdd} 7201n 0)

* shift the map in from the MCU's side
ascan [s_sclk_d s_sen_d s_sin_d] scan_source
.model scan_source d_source input_file="$ROOT/tests/cases/scan_scrambled.txt"
abridge [s_sclk_d s_sen_d s_sin_d] [s_sclk s_sen s_sin] scan_levels
.model scan_levels dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f

.include $ROOT/spice/andante_logic_cosim.spice
.include $ROOT/benches/harness.spice

.control
set num_threads=1
save v(clk) v(inp_src) v(inn_src) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 8.15u 0 $max_step
.endc
.include $ROOT/benches/write_codes.spice
.end
