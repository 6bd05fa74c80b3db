* SAR logic in Icarus, for ngspice co-simulation

.subckt andante_logic VDD VSS RST_N TRACK READY FORCE DEC RANGE TEST SCAN_CLK SCAN_EN SCAN_IN UNIT_P0
+ UNIT_P1 UNIT_P2 UNIT_P3 UNIT_P4 UNIT_P5 UNIT_P6 UNIT_P7 UNIT_P8 UNIT_P9 UNIT_P10 UNIT_P11 UNIT_P12
+ UNIT_P13 UNIT_P14 UNIT_P15 UNIT_P16 UNIT_P17 UNIT_P18 UNIT_P19 UNIT_P20 UNIT_P21 UNIT_P22 UNIT_P23
+ UNIT_P24 UNIT_P25 UNIT_P26 UNIT_P27 UNIT_P28 UNIT_P29 UNIT_P30 UNIT_P31 UNIT_P32 UNIT_P33 UNIT_P34
+ UNIT_P35 UNIT_P36 UNIT_P37 UNIT_P38 UNIT_P39 UNIT_P40 UNIT_P41 UNIT_P42 UNIT_P43 UNIT_P44 UNIT_P45
+ UNIT_P46 UNIT_P47 UNIT_P48 UNIT_P49 UNIT_P50 UNIT_P51 UNIT_P52 UNIT_P53 UNIT_P54 UNIT_P55 UNIT_P56
+ UNIT_P57 UNIT_P58 UNIT_P59 UNIT_P60 UNIT_P61 UNIT_P62 UNIT_N0 UNIT_N1 UNIT_N2 UNIT_N3 UNIT_N4
+ UNIT_N5 UNIT_N6 UNIT_N7 UNIT_N8 UNIT_N9 UNIT_N10 UNIT_N11 UNIT_N12 UNIT_N13 UNIT_N14 UNIT_N15
+ UNIT_N16 UNIT_N17 UNIT_N18 UNIT_N19 UNIT_N20 UNIT_N21 UNIT_N22 UNIT_N23 UNIT_N24 UNIT_N25 UNIT_N26
+ UNIT_N27 UNIT_N28 UNIT_N29 UNIT_N30 UNIT_N31 UNIT_N32 UNIT_N33 UNIT_N34 UNIT_N35 UNIT_N36 UNIT_N37
+ UNIT_N38 UNIT_N39 UNIT_N40 UNIT_N41 UNIT_N42 UNIT_N43 UNIT_N44 UNIT_N45 UNIT_N46 UNIT_N47 UNIT_N48
+ UNIT_N49 UNIT_N50 UNIT_N51 UNIT_N52 UNIT_N53 UNIT_N54 UNIT_N55 UNIT_N56 UNIT_N57 UNIT_N58 UNIT_N59
+ UNIT_N60 UNIT_N61 UNIT_N62 TAP_P0 TAP_P1 TAP_P2 TAP_P3 TAP_N0 TAP_N1 TAP_N2 TAP_N3 DONE DOUT0
+ DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 SCAN_OUT
* The supplies come first: ngspice loses a supply port that stands after the hundredth port.

* receive the inputs, thresholds at 40% and 60% of the supply
areceive [ RST_N TRACK READY FORCE DEC RANGE TEST SCAN_CLK SCAN_EN SCAN_IN ] [ d_rst_n d_track
+ d_ready d_force d_dec d_range d_test d_scan_clk d_scan_en d_scan_in ] logic_receiver
.model logic_receiver adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p)

* logic, through its co-simulation view, with each vector listed MSB first as d_cosim maps it
alogic [ d_rst_n d_track d_ready d_force d_dec d_range d_test d_scan_clk d_scan_en d_scan_in ] [
+ d_unit_p31 d_unit_p30 d_unit_p29 d_unit_p28 d_unit_p27 d_unit_p26 d_unit_p25 d_unit_p24 d_unit_p23
+ d_unit_p22 d_unit_p21 d_unit_p20 d_unit_p19 d_unit_p18 d_unit_p17 d_unit_p16 d_unit_p15 d_unit_p14
+ d_unit_p13 d_unit_p12 d_unit_p11 d_unit_p10 d_unit_p9 d_unit_p8 d_unit_p7 d_unit_p6 d_unit_p5
+ d_unit_p4 d_unit_p3 d_unit_p2 d_unit_p1 d_unit_p0 d_unit_p62 d_unit_p61 d_unit_p60 d_unit_p59
+ d_unit_p58 d_unit_p57 d_unit_p56 d_unit_p55 d_unit_p54 d_unit_p53 d_unit_p52 d_unit_p51 d_unit_p50
+ d_unit_p49 d_unit_p48 d_unit_p47 d_unit_p46 d_unit_p45 d_unit_p44 d_unit_p43 d_unit_p42 d_unit_p41
+ d_unit_p40 d_unit_p39 d_unit_p38 d_unit_p37 d_unit_p36 d_unit_p35 d_unit_p34 d_unit_p33 d_unit_p32
+ d_unit_n31 d_unit_n30 d_unit_n29 d_unit_n28 d_unit_n27 d_unit_n26 d_unit_n25 d_unit_n24 d_unit_n23
+ d_unit_n22 d_unit_n21 d_unit_n20 d_unit_n19 d_unit_n18 d_unit_n17 d_unit_n16 d_unit_n15 d_unit_n14
+ d_unit_n13 d_unit_n12 d_unit_n11 d_unit_n10 d_unit_n9 d_unit_n8 d_unit_n7 d_unit_n6 d_unit_n5
+ d_unit_n4 d_unit_n3 d_unit_n2 d_unit_n1 d_unit_n0 d_unit_n62 d_unit_n61 d_unit_n60 d_unit_n59
+ d_unit_n58 d_unit_n57 d_unit_n56 d_unit_n55 d_unit_n54 d_unit_n53 d_unit_n52 d_unit_n51 d_unit_n50
+ d_unit_n49 d_unit_n48 d_unit_n47 d_unit_n46 d_unit_n45 d_unit_n44 d_unit_n43 d_unit_n42 d_unit_n41
+ d_unit_n40 d_unit_n39 d_unit_n38 d_unit_n37 d_unit_n36 d_unit_n35 d_unit_n34 d_unit_n33 d_unit_n32
+ d_tap_p3 d_tap_p2 d_tap_p1 d_tap_p0 d_tap_n3 d_tap_n2 d_tap_n1 d_tap_n0 d_done d_dout9 d_dout8
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_scan_out ] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/andante_logic_cosim.vvp"] delay=10p

* drive the outputs with 100 ps edges
adrive [ d_unit_p0 d_unit_p1 d_unit_p2 d_unit_p3 d_unit_p4 d_unit_p5 d_unit_p6 d_unit_p7 d_unit_p8
+ d_unit_p9 d_unit_p10 d_unit_p11 d_unit_p12 d_unit_p13 d_unit_p14 d_unit_p15 d_unit_p16 d_unit_p17
+ d_unit_p18 d_unit_p19 d_unit_p20 d_unit_p21 d_unit_p22 d_unit_p23 d_unit_p24 d_unit_p25 d_unit_p26
+ d_unit_p27 d_unit_p28 d_unit_p29 d_unit_p30 d_unit_p31 d_unit_p32 d_unit_p33 d_unit_p34 d_unit_p35
+ d_unit_p36 d_unit_p37 d_unit_p38 d_unit_p39 d_unit_p40 d_unit_p41 d_unit_p42 d_unit_p43 d_unit_p44
+ d_unit_p45 d_unit_p46 d_unit_p47 d_unit_p48 d_unit_p49 d_unit_p50 d_unit_p51 d_unit_p52 d_unit_p53
+ d_unit_p54 d_unit_p55 d_unit_p56 d_unit_p57 d_unit_p58 d_unit_p59 d_unit_p60 d_unit_p61 d_unit_p62
+ d_unit_n0 d_unit_n1 d_unit_n2 d_unit_n3 d_unit_n4 d_unit_n5 d_unit_n6 d_unit_n7 d_unit_n8
+ d_unit_n9 d_unit_n10 d_unit_n11 d_unit_n12 d_unit_n13 d_unit_n14 d_unit_n15 d_unit_n16 d_unit_n17
+ d_unit_n18 d_unit_n19 d_unit_n20 d_unit_n21 d_unit_n22 d_unit_n23 d_unit_n24 d_unit_n25 d_unit_n26
+ d_unit_n27 d_unit_n28 d_unit_n29 d_unit_n30 d_unit_n31 d_unit_n32 d_unit_n33 d_unit_n34 d_unit_n35
+ d_unit_n36 d_unit_n37 d_unit_n38 d_unit_n39 d_unit_n40 d_unit_n41 d_unit_n42 d_unit_n43 d_unit_n44
+ d_unit_n45 d_unit_n46 d_unit_n47 d_unit_n48 d_unit_n49 d_unit_n50 d_unit_n51 d_unit_n52 d_unit_n53
+ d_unit_n54 d_unit_n55 d_unit_n56 d_unit_n57 d_unit_n58 d_unit_n59 d_unit_n60 d_unit_n61 d_unit_n62
+ d_tap_p0 d_tap_p1 d_tap_p2 d_tap_p3 d_tap_n0 d_tap_n1 d_tap_n2 d_tap_n3 d_done d_dout0 d_dout1
+ d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_scan_out ] [ UNIT_P0 UNIT_P1
+ UNIT_P2 UNIT_P3 UNIT_P4 UNIT_P5 UNIT_P6 UNIT_P7 UNIT_P8 UNIT_P9 UNIT_P10 UNIT_P11 UNIT_P12
+ UNIT_P13 UNIT_P14 UNIT_P15 UNIT_P16 UNIT_P17 UNIT_P18 UNIT_P19 UNIT_P20 UNIT_P21 UNIT_P22 UNIT_P23
+ UNIT_P24 UNIT_P25 UNIT_P26 UNIT_P27 UNIT_P28 UNIT_P29 UNIT_P30 UNIT_P31 UNIT_P32 UNIT_P33 UNIT_P34
+ UNIT_P35 UNIT_P36 UNIT_P37 UNIT_P38 UNIT_P39 UNIT_P40 UNIT_P41 UNIT_P42 UNIT_P43 UNIT_P44 UNIT_P45
+ UNIT_P46 UNIT_P47 UNIT_P48 UNIT_P49 UNIT_P50 UNIT_P51 UNIT_P52 UNIT_P53 UNIT_P54 UNIT_P55 UNIT_P56
+ UNIT_P57 UNIT_P58 UNIT_P59 UNIT_P60 UNIT_P61 UNIT_P62 UNIT_N0 UNIT_N1 UNIT_N2 UNIT_N3 UNIT_N4
+ UNIT_N5 UNIT_N6 UNIT_N7 UNIT_N8 UNIT_N9 UNIT_N10 UNIT_N11 UNIT_N12 UNIT_N13 UNIT_N14 UNIT_N15
+ UNIT_N16 UNIT_N17 UNIT_N18 UNIT_N19 UNIT_N20 UNIT_N21 UNIT_N22 UNIT_N23 UNIT_N24 UNIT_N25 UNIT_N26
+ UNIT_N27 UNIT_N28 UNIT_N29 UNIT_N30 UNIT_N31 UNIT_N32 UNIT_N33 UNIT_N34 UNIT_N35 UNIT_N36 UNIT_N37
+ UNIT_N38 UNIT_N39 UNIT_N40 UNIT_N41 UNIT_N42 UNIT_N43 UNIT_N44 UNIT_N45 UNIT_N46 UNIT_N47 UNIT_N48
+ UNIT_N49 UNIT_N50 UNIT_N51 UNIT_N52 UNIT_N53 UNIT_N54 UNIT_N55 UNIT_N56 UNIT_N57 UNIT_N58 UNIT_N59
+ UNIT_N60 UNIT_N61 UNIT_N62 TAP_P0 TAP_P1 TAP_P2 TAP_P3 TAP_N0 TAP_N1 TAP_N2 TAP_N3 DONE DOUT0
+ DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 SCAN_OUT ] logic_driver
.model logic_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

.ends andante_logic
