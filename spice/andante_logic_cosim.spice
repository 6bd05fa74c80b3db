* SAR logic in Icarus, for ngspice co-simulation

.include $ROOT/spice/andante_logic_delays.spice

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

* delay each output by the routed logic's latest arrival after its clock, at the library of
* the bench's corner (spice/andante_logic_delays.spice, generated from the flow's timing)
adelay_unit_p0 d_unit_p0 l_unit_p0 delay_unit_p0
adelay_unit_p1 d_unit_p1 l_unit_p1 delay_unit_p1
adelay_unit_p2 d_unit_p2 l_unit_p2 delay_unit_p2
adelay_unit_p3 d_unit_p3 l_unit_p3 delay_unit_p3
adelay_unit_p4 d_unit_p4 l_unit_p4 delay_unit_p4
adelay_unit_p5 d_unit_p5 l_unit_p5 delay_unit_p5
adelay_unit_p6 d_unit_p6 l_unit_p6 delay_unit_p6
adelay_unit_p7 d_unit_p7 l_unit_p7 delay_unit_p7
adelay_unit_p8 d_unit_p8 l_unit_p8 delay_unit_p8
adelay_unit_p9 d_unit_p9 l_unit_p9 delay_unit_p9
adelay_unit_p10 d_unit_p10 l_unit_p10 delay_unit_p10
adelay_unit_p11 d_unit_p11 l_unit_p11 delay_unit_p11
adelay_unit_p12 d_unit_p12 l_unit_p12 delay_unit_p12
adelay_unit_p13 d_unit_p13 l_unit_p13 delay_unit_p13
adelay_unit_p14 d_unit_p14 l_unit_p14 delay_unit_p14
adelay_unit_p15 d_unit_p15 l_unit_p15 delay_unit_p15
adelay_unit_p16 d_unit_p16 l_unit_p16 delay_unit_p16
adelay_unit_p17 d_unit_p17 l_unit_p17 delay_unit_p17
adelay_unit_p18 d_unit_p18 l_unit_p18 delay_unit_p18
adelay_unit_p19 d_unit_p19 l_unit_p19 delay_unit_p19
adelay_unit_p20 d_unit_p20 l_unit_p20 delay_unit_p20
adelay_unit_p21 d_unit_p21 l_unit_p21 delay_unit_p21
adelay_unit_p22 d_unit_p22 l_unit_p22 delay_unit_p22
adelay_unit_p23 d_unit_p23 l_unit_p23 delay_unit_p23
adelay_unit_p24 d_unit_p24 l_unit_p24 delay_unit_p24
adelay_unit_p25 d_unit_p25 l_unit_p25 delay_unit_p25
adelay_unit_p26 d_unit_p26 l_unit_p26 delay_unit_p26
adelay_unit_p27 d_unit_p27 l_unit_p27 delay_unit_p27
adelay_unit_p28 d_unit_p28 l_unit_p28 delay_unit_p28
adelay_unit_p29 d_unit_p29 l_unit_p29 delay_unit_p29
adelay_unit_p30 d_unit_p30 l_unit_p30 delay_unit_p30
adelay_unit_p31 d_unit_p31 l_unit_p31 delay_unit_p31
adelay_unit_p32 d_unit_p32 l_unit_p32 delay_unit_p32
adelay_unit_p33 d_unit_p33 l_unit_p33 delay_unit_p33
adelay_unit_p34 d_unit_p34 l_unit_p34 delay_unit_p34
adelay_unit_p35 d_unit_p35 l_unit_p35 delay_unit_p35
adelay_unit_p36 d_unit_p36 l_unit_p36 delay_unit_p36
adelay_unit_p37 d_unit_p37 l_unit_p37 delay_unit_p37
adelay_unit_p38 d_unit_p38 l_unit_p38 delay_unit_p38
adelay_unit_p39 d_unit_p39 l_unit_p39 delay_unit_p39
adelay_unit_p40 d_unit_p40 l_unit_p40 delay_unit_p40
adelay_unit_p41 d_unit_p41 l_unit_p41 delay_unit_p41
adelay_unit_p42 d_unit_p42 l_unit_p42 delay_unit_p42
adelay_unit_p43 d_unit_p43 l_unit_p43 delay_unit_p43
adelay_unit_p44 d_unit_p44 l_unit_p44 delay_unit_p44
adelay_unit_p45 d_unit_p45 l_unit_p45 delay_unit_p45
adelay_unit_p46 d_unit_p46 l_unit_p46 delay_unit_p46
adelay_unit_p47 d_unit_p47 l_unit_p47 delay_unit_p47
adelay_unit_p48 d_unit_p48 l_unit_p48 delay_unit_p48
adelay_unit_p49 d_unit_p49 l_unit_p49 delay_unit_p49
adelay_unit_p50 d_unit_p50 l_unit_p50 delay_unit_p50
adelay_unit_p51 d_unit_p51 l_unit_p51 delay_unit_p51
adelay_unit_p52 d_unit_p52 l_unit_p52 delay_unit_p52
adelay_unit_p53 d_unit_p53 l_unit_p53 delay_unit_p53
adelay_unit_p54 d_unit_p54 l_unit_p54 delay_unit_p54
adelay_unit_p55 d_unit_p55 l_unit_p55 delay_unit_p55
adelay_unit_p56 d_unit_p56 l_unit_p56 delay_unit_p56
adelay_unit_p57 d_unit_p57 l_unit_p57 delay_unit_p57
adelay_unit_p58 d_unit_p58 l_unit_p58 delay_unit_p58
adelay_unit_p59 d_unit_p59 l_unit_p59 delay_unit_p59
adelay_unit_p60 d_unit_p60 l_unit_p60 delay_unit_p60
adelay_unit_p61 d_unit_p61 l_unit_p61 delay_unit_p61
adelay_unit_p62 d_unit_p62 l_unit_p62 delay_unit_p62
adelay_unit_n0 d_unit_n0 l_unit_n0 delay_unit_n0
adelay_unit_n1 d_unit_n1 l_unit_n1 delay_unit_n1
adelay_unit_n2 d_unit_n2 l_unit_n2 delay_unit_n2
adelay_unit_n3 d_unit_n3 l_unit_n3 delay_unit_n3
adelay_unit_n4 d_unit_n4 l_unit_n4 delay_unit_n4
adelay_unit_n5 d_unit_n5 l_unit_n5 delay_unit_n5
adelay_unit_n6 d_unit_n6 l_unit_n6 delay_unit_n6
adelay_unit_n7 d_unit_n7 l_unit_n7 delay_unit_n7
adelay_unit_n8 d_unit_n8 l_unit_n8 delay_unit_n8
adelay_unit_n9 d_unit_n9 l_unit_n9 delay_unit_n9
adelay_unit_n10 d_unit_n10 l_unit_n10 delay_unit_n10
adelay_unit_n11 d_unit_n11 l_unit_n11 delay_unit_n11
adelay_unit_n12 d_unit_n12 l_unit_n12 delay_unit_n12
adelay_unit_n13 d_unit_n13 l_unit_n13 delay_unit_n13
adelay_unit_n14 d_unit_n14 l_unit_n14 delay_unit_n14
adelay_unit_n15 d_unit_n15 l_unit_n15 delay_unit_n15
adelay_unit_n16 d_unit_n16 l_unit_n16 delay_unit_n16
adelay_unit_n17 d_unit_n17 l_unit_n17 delay_unit_n17
adelay_unit_n18 d_unit_n18 l_unit_n18 delay_unit_n18
adelay_unit_n19 d_unit_n19 l_unit_n19 delay_unit_n19
adelay_unit_n20 d_unit_n20 l_unit_n20 delay_unit_n20
adelay_unit_n21 d_unit_n21 l_unit_n21 delay_unit_n21
adelay_unit_n22 d_unit_n22 l_unit_n22 delay_unit_n22
adelay_unit_n23 d_unit_n23 l_unit_n23 delay_unit_n23
adelay_unit_n24 d_unit_n24 l_unit_n24 delay_unit_n24
adelay_unit_n25 d_unit_n25 l_unit_n25 delay_unit_n25
adelay_unit_n26 d_unit_n26 l_unit_n26 delay_unit_n26
adelay_unit_n27 d_unit_n27 l_unit_n27 delay_unit_n27
adelay_unit_n28 d_unit_n28 l_unit_n28 delay_unit_n28
adelay_unit_n29 d_unit_n29 l_unit_n29 delay_unit_n29
adelay_unit_n30 d_unit_n30 l_unit_n30 delay_unit_n30
adelay_unit_n31 d_unit_n31 l_unit_n31 delay_unit_n31
adelay_unit_n32 d_unit_n32 l_unit_n32 delay_unit_n32
adelay_unit_n33 d_unit_n33 l_unit_n33 delay_unit_n33
adelay_unit_n34 d_unit_n34 l_unit_n34 delay_unit_n34
adelay_unit_n35 d_unit_n35 l_unit_n35 delay_unit_n35
adelay_unit_n36 d_unit_n36 l_unit_n36 delay_unit_n36
adelay_unit_n37 d_unit_n37 l_unit_n37 delay_unit_n37
adelay_unit_n38 d_unit_n38 l_unit_n38 delay_unit_n38
adelay_unit_n39 d_unit_n39 l_unit_n39 delay_unit_n39
adelay_unit_n40 d_unit_n40 l_unit_n40 delay_unit_n40
adelay_unit_n41 d_unit_n41 l_unit_n41 delay_unit_n41
adelay_unit_n42 d_unit_n42 l_unit_n42 delay_unit_n42
adelay_unit_n43 d_unit_n43 l_unit_n43 delay_unit_n43
adelay_unit_n44 d_unit_n44 l_unit_n44 delay_unit_n44
adelay_unit_n45 d_unit_n45 l_unit_n45 delay_unit_n45
adelay_unit_n46 d_unit_n46 l_unit_n46 delay_unit_n46
adelay_unit_n47 d_unit_n47 l_unit_n47 delay_unit_n47
adelay_unit_n48 d_unit_n48 l_unit_n48 delay_unit_n48
adelay_unit_n49 d_unit_n49 l_unit_n49 delay_unit_n49
adelay_unit_n50 d_unit_n50 l_unit_n50 delay_unit_n50
adelay_unit_n51 d_unit_n51 l_unit_n51 delay_unit_n51
adelay_unit_n52 d_unit_n52 l_unit_n52 delay_unit_n52
adelay_unit_n53 d_unit_n53 l_unit_n53 delay_unit_n53
adelay_unit_n54 d_unit_n54 l_unit_n54 delay_unit_n54
adelay_unit_n55 d_unit_n55 l_unit_n55 delay_unit_n55
adelay_unit_n56 d_unit_n56 l_unit_n56 delay_unit_n56
adelay_unit_n57 d_unit_n57 l_unit_n57 delay_unit_n57
adelay_unit_n58 d_unit_n58 l_unit_n58 delay_unit_n58
adelay_unit_n59 d_unit_n59 l_unit_n59 delay_unit_n59
adelay_unit_n60 d_unit_n60 l_unit_n60 delay_unit_n60
adelay_unit_n61 d_unit_n61 l_unit_n61 delay_unit_n61
adelay_unit_n62 d_unit_n62 l_unit_n62 delay_unit_n62
adelay_tap_p0 d_tap_p0 l_tap_p0 delay_tap_p0
adelay_tap_p1 d_tap_p1 l_tap_p1 delay_tap_p1
adelay_tap_p2 d_tap_p2 l_tap_p2 delay_tap_p2
adelay_tap_p3 d_tap_p3 l_tap_p3 delay_tap_p3
adelay_tap_n0 d_tap_n0 l_tap_n0 delay_tap_n0
adelay_tap_n1 d_tap_n1 l_tap_n1 delay_tap_n1
adelay_tap_n2 d_tap_n2 l_tap_n2 delay_tap_n2
adelay_tap_n3 d_tap_n3 l_tap_n3 delay_tap_n3
adelay_done d_done l_done delay_done
adelay_dout0 d_dout0 l_dout0 delay_dout0
adelay_dout1 d_dout1 l_dout1 delay_dout1
adelay_dout2 d_dout2 l_dout2 delay_dout2
adelay_dout3 d_dout3 l_dout3 delay_dout3
adelay_dout4 d_dout4 l_dout4 delay_dout4
adelay_dout5 d_dout5 l_dout5 delay_dout5
adelay_dout6 d_dout6 l_dout6 delay_dout6
adelay_dout7 d_dout7 l_dout7 delay_dout7
adelay_dout8 d_dout8 l_dout8 delay_dout8
adelay_dout9 d_dout9 l_dout9 delay_dout9
adelay_scan_out d_scan_out l_scan_out delay_scan_out

* drive the outputs with 100 ps edges
adrive [ l_unit_p0 l_unit_p1 l_unit_p2 l_unit_p3 l_unit_p4 l_unit_p5 l_unit_p6 l_unit_p7 l_unit_p8
+ l_unit_p9 l_unit_p10 l_unit_p11 l_unit_p12 l_unit_p13 l_unit_p14 l_unit_p15 l_unit_p16 l_unit_p17
+ l_unit_p18 l_unit_p19 l_unit_p20 l_unit_p21 l_unit_p22 l_unit_p23 l_unit_p24 l_unit_p25 l_unit_p26
+ l_unit_p27 l_unit_p28 l_unit_p29 l_unit_p30 l_unit_p31 l_unit_p32 l_unit_p33 l_unit_p34 l_unit_p35
+ l_unit_p36 l_unit_p37 l_unit_p38 l_unit_p39 l_unit_p40 l_unit_p41 l_unit_p42 l_unit_p43 l_unit_p44
+ l_unit_p45 l_unit_p46 l_unit_p47 l_unit_p48 l_unit_p49 l_unit_p50 l_unit_p51 l_unit_p52 l_unit_p53
+ l_unit_p54 l_unit_p55 l_unit_p56 l_unit_p57 l_unit_p58 l_unit_p59 l_unit_p60 l_unit_p61 l_unit_p62
+ l_unit_n0 l_unit_n1 l_unit_n2 l_unit_n3 l_unit_n4 l_unit_n5 l_unit_n6 l_unit_n7 l_unit_n8
+ l_unit_n9 l_unit_n10 l_unit_n11 l_unit_n12 l_unit_n13 l_unit_n14 l_unit_n15 l_unit_n16 l_unit_n17
+ l_unit_n18 l_unit_n19 l_unit_n20 l_unit_n21 l_unit_n22 l_unit_n23 l_unit_n24 l_unit_n25 l_unit_n26
+ l_unit_n27 l_unit_n28 l_unit_n29 l_unit_n30 l_unit_n31 l_unit_n32 l_unit_n33 l_unit_n34 l_unit_n35
+ l_unit_n36 l_unit_n37 l_unit_n38 l_unit_n39 l_unit_n40 l_unit_n41 l_unit_n42 l_unit_n43 l_unit_n44
+ l_unit_n45 l_unit_n46 l_unit_n47 l_unit_n48 l_unit_n49 l_unit_n50 l_unit_n51 l_unit_n52 l_unit_n53
+ l_unit_n54 l_unit_n55 l_unit_n56 l_unit_n57 l_unit_n58 l_unit_n59 l_unit_n60 l_unit_n61 l_unit_n62
+ l_tap_p0 l_tap_p1 l_tap_p2 l_tap_p3 l_tap_n0 l_tap_n1 l_tap_n2 l_tap_n3 l_done l_dout0 l_dout1
+ l_dout2 l_dout3 l_dout4 l_dout5 l_dout6 l_dout7 l_dout8 l_dout9 l_scan_out ] [ UNIT_P0 UNIT_P1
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
