* Bench harness of the macro
* The deck defines the ideal sources vdd_src, vref_src, inp_src, inn_src and the digital
* stimulus nodes s_clk, s_rst_n, s_range, s_test, s_delay0, s_delay1, s_sclk,
* s_sen and s_sin; this file feeds them to the macro as the MCU does.

.include $ROOT/spice/dac_side.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/andante_adc.spice

* supply through the package and the grid
rvdd vdd_src vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
rvss vss vss_pkg 0.5
lvss vss_pkg 0 1n

* references from ideal sources through their pins
rrefp vref_src refp_pkg 10
lrefp refp_pkg refp 2n
rrefn 0 refn_pkg 10
lrefn refn_pkg refn 2n

* inputs through the source impedance
rinp inp_src vinp 100
rinn inn_src vinn 100

* digital pins from kit cells on the MCU's supply
xs_clk s_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xs_rst s_rst_n vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
xs_range s_range vss vss vdd vdd range sky130_fd_sc_hd__buf_1
xs_test s_test vss vss vdd vdd test sky130_fd_sc_hd__buf_1
xs_delay0 s_delay0 vss vss vdd vdd delay0 sky130_fd_sc_hd__buf_1
xs_delay1 s_delay1 vss vss vdd vdd delay1 sky130_fd_sc_hd__buf_1
xs_sclk s_sclk vss vss vdd vdd sclk sky130_fd_sc_hd__buf_1
xs_sen s_sen vss vss vdd vdd sen sky130_fd_sc_hd__buf_1
xs_sin s_sin vss vss vdd vdd sin sky130_fd_sc_hd__buf_1

* macro
xadc vdd vss refp refn vinp vinn clk rst_n range test delay0 delay1 sclk sen sin sout
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done andante_adc
