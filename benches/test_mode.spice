* Body of the TEST-conversion benches test_mode_p.sp and test_mode_n.sp: one TEST
* conversion in RANGE 1 with the inputs shorted at 0.6 V, less the differential offset vd.
* The including deck defines vd and the model scan_source, the d_source that shifts its map in.
vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
vinp inp_src 0 {0.6 + vd / 2}
vinn inn_src 0 {0.6 - vd / 2}

* track through the scan, sample edge at 2.4 us
vclk s_clk 0 pwl(0 {vdd} 2400n {vdd} 2401n 0 3150n 0 3151n {vdd})
vrst s_rst_n 0 pwl(0 0 100n 0 101n {vdd})
vrange s_range 0 {vdd}
vtest s_test 0 {vdd}
vdelay0 s_delay0 0 0
vdelay1 s_delay1 0 0

* shift the map in from the MCU's side
ascan [s_sclk_d s_sen_d s_sin_d] scan_source
abridge [s_sclk_d s_sen_d s_sin_d] [s_sclk s_sen s_sin] scan_levels
.model scan_levels dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f

.include $ROOT/spice/andante_logic_cosim.spice
.include $ROOT/benches/harness.spice

.control
set num_threads=1
save v(clk) v(inp_src) v(inn_src) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 3.15u 0 $max_step
.endc
.include $ROOT/benches/write_codes.spice
