* SAR logic co-simulated in ngspice, four conversions

.include $ROOT/spice/andante_logic_cosim.spice

vsupply vdd 0 {vdd}

* stimulus through kit cells
* Expected DOUT: 677 (RANGE 0), 268 (RANGE 0, step 4 clocked by FORCE with DEC held at 0),
* 700 (RANGE 1) and 520 (TEST, whose first step is the dummy).
vreset reset_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 40n 0 40.1n {vdd})
vtrack track_in 0 pwl(0n 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0 650n 0 650.1n {vdd} 750n {vdd} 750.1n 0 1250n 0
+ 1250.1n {vdd} 1350n {vdd} 1350.1n 0 1850n 0 1850.1n {vdd} 1950n {vdd} 1950.1n 0)
vready ready_in 0 pwl(0n 0 180n 0 180.1n {vdd} 185n {vdd} 185.1n 0 220n 0 220.1n {vdd} 225n {vdd}
+ 225.1n 0 260n 0 260.1n {vdd} 265n {vdd} 265.1n 0 300n 0 300.1n {vdd} 305n {vdd} 305.1n 0 340n 0
+ 340.1n {vdd} 345n {vdd} 345.1n 0 380n 0 380.1n {vdd} 385n {vdd} 385.1n 0 420n 0 420.1n {vdd}
+ 425n {vdd} 425.1n 0 460n 0 460.1n {vdd} 465n {vdd} 465.1n 0 500n 0 500.1n {vdd} 505n {vdd} 505.1n 0
+ 540n 0 540.1n {vdd} 545n {vdd} 545.1n 0 780n 0 780.1n {vdd} 785n {vdd} 785.1n 0 820n 0 820.1n {vdd}
+ 825n {vdd} 825.1n 0 860n 0 860.1n {vdd} 865n {vdd} 865.1n 0 900n 0 900.1n {vdd} 905n {vdd} 905.1n 0
+ 980n 0 980.1n {vdd} 985n {vdd} 985.1n 0 1020n 0 1020.1n {vdd} 1025n {vdd} 1025.1n 0 1060n 0
+ 1060.1n {vdd} 1065n {vdd} 1065.1n 0 1100n 0 1100.1n {vdd} 1105n {vdd} 1105.1n 0 1140n 0
+ 1140.1n {vdd} 1145n {vdd} 1145.1n 0 1380n 0 1380.1n {vdd} 1385n {vdd} 1385.1n 0 1420n 0
+ 1420.1n {vdd} 1425n {vdd} 1425.1n 0 1460n 0 1460.1n {vdd} 1465n {vdd} 1465.1n 0 1500n 0
+ 1500.1n {vdd} 1505n {vdd} 1505.1n 0 1540n 0 1540.1n {vdd} 1545n {vdd} 1545.1n 0 1580n 0
+ 1580.1n {vdd} 1585n {vdd} 1585.1n 0 1620n 0 1620.1n {vdd} 1625n {vdd} 1625.1n 0 1660n 0
+ 1660.1n {vdd} 1665n {vdd} 1665.1n 0 1700n 0 1700.1n {vdd} 1705n {vdd} 1705.1n 0 1980n 0
+ 1980.1n {vdd} 1985n {vdd} 1985.1n 0 2020n 0 2020.1n {vdd} 2025n {vdd} 2025.1n 0 2060n 0
+ 2060.1n {vdd} 2065n {vdd} 2065.1n 0 2100n 0 2100.1n {vdd} 2105n {vdd} 2105.1n 0 2140n 0
+ 2140.1n {vdd} 2145n {vdd} 2145.1n 0 2180n 0 2180.1n {vdd} 2185n {vdd} 2185.1n 0 2220n 0
+ 2220.1n {vdd} 2225n {vdd} 2225.1n 0 2260n 0 2260.1n {vdd} 2265n {vdd} 2265.1n 0 2300n 0
+ 2300.1n {vdd} 2305n {vdd} 2305.1n 0 2340n 0 2340.1n {vdd} 2345n {vdd} 2345.1n 0)
vforce force_in 0 pwl(0n 0 940n 0 940.1n {vdd} 943n {vdd} 943.1n 0)
vdec dec_in 0 pwl(0n 0 165n 0 165.1n {vdd} 205n {vdd} 205.1n 0 245n 0 245.1n {vdd} 285n {vdd}
+ 285.1n 0 325n 0 325.1n {vdd} 365n {vdd} 365.1n 0 445n 0 445.1n {vdd} 485n {vdd} 485.1n 0 525n 0
+ 525.1n {vdd} 765n {vdd} 765.1n 0 805n 0 805.1n {vdd} 845n {vdd} 845.1n 0 1005n 0 1005.1n {vdd}
+ 1085n {vdd} 1085.1n 0 1365n 0 1365.1n {vdd} 1445n {vdd} 1445.1n 0 1485n 0 1485.1n {vdd} 1645n {vdd}
+ 1645.1n 0 2005n 0 2005.1n {vdd} 2045n {vdd} 2045.1n 0 2205n 0 2205.1n {vdd} 2245n {vdd} 2245.1n 0)
vrange range_in 0 pwl(0n 0 1260n 0 1260.1n {vdd})
vtest test_in 0 pwl(0n 0 1860n 0 1860.1n {vdd})
vlow low_in 0 0
xdrive_rst_n reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xdrive_track track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_1
xdrive_ready ready_in 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
xdrive_force force_in 0 0 vdd vdd force sky130_fd_sc_hd__buf_1
xdrive_dec dec_in 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1
xdrive_range range_in 0 0 vdd vdd range sky130_fd_sc_hd__buf_1
xdrive_test test_in 0 0 vdd vdd test sky130_fd_sc_hd__buf_1
xdrive_scan_clk low_in 0 0 vdd vdd scan_clk sky130_fd_sc_hd__buf_1
xdrive_scan_en low_in 0 0 vdd vdd scan_en sky130_fd_sc_hd__buf_1
xdrive_scan_in low_in 0 0 vdd vdd scan_in sky130_fd_sc_hd__buf_1

* logic
xlogic vdd 0 rst_n track ready force dec range test scan_clk scan_en scan_in unit_p0 unit_p1 unit_p2
+ unit_p3 unit_p4 unit_p5 unit_p6 unit_p7 unit_p8 unit_p9 unit_p10 unit_p11 unit_p12 unit_p13
+ unit_p14 unit_p15 unit_p16 unit_p17 unit_p18 unit_p19 unit_p20 unit_p21 unit_p22 unit_p23 unit_p24
+ unit_p25 unit_p26 unit_p27 unit_p28 unit_p29 unit_p30 unit_p31 unit_p32 unit_p33 unit_p34 unit_p35
+ unit_p36 unit_p37 unit_p38 unit_p39 unit_p40 unit_p41 unit_p42 unit_p43 unit_p44 unit_p45 unit_p46
+ unit_p47 unit_p48 unit_p49 unit_p50 unit_p51 unit_p52 unit_p53 unit_p54 unit_p55 unit_p56 unit_p57
+ unit_p58 unit_p59 unit_p60 unit_p61 unit_p62 unit_n0 unit_n1 unit_n2 unit_n3 unit_n4 unit_n5
+ unit_n6 unit_n7 unit_n8 unit_n9 unit_n10 unit_n11 unit_n12 unit_n13 unit_n14 unit_n15 unit_n16
+ unit_n17 unit_n18 unit_n19 unit_n20 unit_n21 unit_n22 unit_n23 unit_n24 unit_n25 unit_n26 unit_n27
+ unit_n28 unit_n29 unit_n30 unit_n31 unit_n32 unit_n33 unit_n34 unit_n35 unit_n36 unit_n37 unit_n38
+ unit_n39 unit_n40 unit_n41 unit_n42 unit_n43 unit_n44 unit_n45 unit_n46 unit_n47 unit_n48 unit_n49
+ unit_n50 unit_n51 unit_n52 unit_n53 unit_n54 unit_n55 unit_n56 unit_n57 unit_n58 unit_n59 unit_n60
+ unit_n61 unit_n62 tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 done dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 scan_out andante_logic

* loads: a kit inverter on each unit line, near the gate load of the unit's own inverter; buffers on the taps and DONE
xload_p0 unit_p0 0 0 vdd vdd line_p0 sky130_fd_sc_hd__inv_1
xload_p1 unit_p1 0 0 vdd vdd line_p1 sky130_fd_sc_hd__inv_1
xload_p2 unit_p2 0 0 vdd vdd line_p2 sky130_fd_sc_hd__inv_1
xload_p3 unit_p3 0 0 vdd vdd line_p3 sky130_fd_sc_hd__inv_1
xload_p4 unit_p4 0 0 vdd vdd line_p4 sky130_fd_sc_hd__inv_1
xload_p5 unit_p5 0 0 vdd vdd line_p5 sky130_fd_sc_hd__inv_1
xload_p6 unit_p6 0 0 vdd vdd line_p6 sky130_fd_sc_hd__inv_1
xload_p7 unit_p7 0 0 vdd vdd line_p7 sky130_fd_sc_hd__inv_1
xload_p8 unit_p8 0 0 vdd vdd line_p8 sky130_fd_sc_hd__inv_1
xload_p9 unit_p9 0 0 vdd vdd line_p9 sky130_fd_sc_hd__inv_1
xload_p10 unit_p10 0 0 vdd vdd line_p10 sky130_fd_sc_hd__inv_1
xload_p11 unit_p11 0 0 vdd vdd line_p11 sky130_fd_sc_hd__inv_1
xload_p12 unit_p12 0 0 vdd vdd line_p12 sky130_fd_sc_hd__inv_1
xload_p13 unit_p13 0 0 vdd vdd line_p13 sky130_fd_sc_hd__inv_1
xload_p14 unit_p14 0 0 vdd vdd line_p14 sky130_fd_sc_hd__inv_1
xload_p15 unit_p15 0 0 vdd vdd line_p15 sky130_fd_sc_hd__inv_1
xload_p16 unit_p16 0 0 vdd vdd line_p16 sky130_fd_sc_hd__inv_1
xload_p17 unit_p17 0 0 vdd vdd line_p17 sky130_fd_sc_hd__inv_1
xload_p18 unit_p18 0 0 vdd vdd line_p18 sky130_fd_sc_hd__inv_1
xload_p19 unit_p19 0 0 vdd vdd line_p19 sky130_fd_sc_hd__inv_1
xload_p20 unit_p20 0 0 vdd vdd line_p20 sky130_fd_sc_hd__inv_1
xload_p21 unit_p21 0 0 vdd vdd line_p21 sky130_fd_sc_hd__inv_1
xload_p22 unit_p22 0 0 vdd vdd line_p22 sky130_fd_sc_hd__inv_1
xload_p23 unit_p23 0 0 vdd vdd line_p23 sky130_fd_sc_hd__inv_1
xload_p24 unit_p24 0 0 vdd vdd line_p24 sky130_fd_sc_hd__inv_1
xload_p25 unit_p25 0 0 vdd vdd line_p25 sky130_fd_sc_hd__inv_1
xload_p26 unit_p26 0 0 vdd vdd line_p26 sky130_fd_sc_hd__inv_1
xload_p27 unit_p27 0 0 vdd vdd line_p27 sky130_fd_sc_hd__inv_1
xload_p28 unit_p28 0 0 vdd vdd line_p28 sky130_fd_sc_hd__inv_1
xload_p29 unit_p29 0 0 vdd vdd line_p29 sky130_fd_sc_hd__inv_1
xload_p30 unit_p30 0 0 vdd vdd line_p30 sky130_fd_sc_hd__inv_1
xload_p31 unit_p31 0 0 vdd vdd line_p31 sky130_fd_sc_hd__inv_1
xload_p32 unit_p32 0 0 vdd vdd line_p32 sky130_fd_sc_hd__inv_1
xload_p33 unit_p33 0 0 vdd vdd line_p33 sky130_fd_sc_hd__inv_1
xload_p34 unit_p34 0 0 vdd vdd line_p34 sky130_fd_sc_hd__inv_1
xload_p35 unit_p35 0 0 vdd vdd line_p35 sky130_fd_sc_hd__inv_1
xload_p36 unit_p36 0 0 vdd vdd line_p36 sky130_fd_sc_hd__inv_1
xload_p37 unit_p37 0 0 vdd vdd line_p37 sky130_fd_sc_hd__inv_1
xload_p38 unit_p38 0 0 vdd vdd line_p38 sky130_fd_sc_hd__inv_1
xload_p39 unit_p39 0 0 vdd vdd line_p39 sky130_fd_sc_hd__inv_1
xload_p40 unit_p40 0 0 vdd vdd line_p40 sky130_fd_sc_hd__inv_1
xload_p41 unit_p41 0 0 vdd vdd line_p41 sky130_fd_sc_hd__inv_1
xload_p42 unit_p42 0 0 vdd vdd line_p42 sky130_fd_sc_hd__inv_1
xload_p43 unit_p43 0 0 vdd vdd line_p43 sky130_fd_sc_hd__inv_1
xload_p44 unit_p44 0 0 vdd vdd line_p44 sky130_fd_sc_hd__inv_1
xload_p45 unit_p45 0 0 vdd vdd line_p45 sky130_fd_sc_hd__inv_1
xload_p46 unit_p46 0 0 vdd vdd line_p46 sky130_fd_sc_hd__inv_1
xload_p47 unit_p47 0 0 vdd vdd line_p47 sky130_fd_sc_hd__inv_1
xload_p48 unit_p48 0 0 vdd vdd line_p48 sky130_fd_sc_hd__inv_1
xload_p49 unit_p49 0 0 vdd vdd line_p49 sky130_fd_sc_hd__inv_1
xload_p50 unit_p50 0 0 vdd vdd line_p50 sky130_fd_sc_hd__inv_1
xload_p51 unit_p51 0 0 vdd vdd line_p51 sky130_fd_sc_hd__inv_1
xload_p52 unit_p52 0 0 vdd vdd line_p52 sky130_fd_sc_hd__inv_1
xload_p53 unit_p53 0 0 vdd vdd line_p53 sky130_fd_sc_hd__inv_1
xload_p54 unit_p54 0 0 vdd vdd line_p54 sky130_fd_sc_hd__inv_1
xload_p55 unit_p55 0 0 vdd vdd line_p55 sky130_fd_sc_hd__inv_1
xload_p56 unit_p56 0 0 vdd vdd line_p56 sky130_fd_sc_hd__inv_1
xload_p57 unit_p57 0 0 vdd vdd line_p57 sky130_fd_sc_hd__inv_1
xload_p58 unit_p58 0 0 vdd vdd line_p58 sky130_fd_sc_hd__inv_1
xload_p59 unit_p59 0 0 vdd vdd line_p59 sky130_fd_sc_hd__inv_1
xload_p60 unit_p60 0 0 vdd vdd line_p60 sky130_fd_sc_hd__inv_1
xload_p61 unit_p61 0 0 vdd vdd line_p61 sky130_fd_sc_hd__inv_1
xload_p62 unit_p62 0 0 vdd vdd line_p62 sky130_fd_sc_hd__inv_1
xload_n0 unit_n0 0 0 vdd vdd line_n0 sky130_fd_sc_hd__inv_1
xload_n1 unit_n1 0 0 vdd vdd line_n1 sky130_fd_sc_hd__inv_1
xload_n2 unit_n2 0 0 vdd vdd line_n2 sky130_fd_sc_hd__inv_1
xload_n3 unit_n3 0 0 vdd vdd line_n3 sky130_fd_sc_hd__inv_1
xload_n4 unit_n4 0 0 vdd vdd line_n4 sky130_fd_sc_hd__inv_1
xload_n5 unit_n5 0 0 vdd vdd line_n5 sky130_fd_sc_hd__inv_1
xload_n6 unit_n6 0 0 vdd vdd line_n6 sky130_fd_sc_hd__inv_1
xload_n7 unit_n7 0 0 vdd vdd line_n7 sky130_fd_sc_hd__inv_1
xload_n8 unit_n8 0 0 vdd vdd line_n8 sky130_fd_sc_hd__inv_1
xload_n9 unit_n9 0 0 vdd vdd line_n9 sky130_fd_sc_hd__inv_1
xload_n10 unit_n10 0 0 vdd vdd line_n10 sky130_fd_sc_hd__inv_1
xload_n11 unit_n11 0 0 vdd vdd line_n11 sky130_fd_sc_hd__inv_1
xload_n12 unit_n12 0 0 vdd vdd line_n12 sky130_fd_sc_hd__inv_1
xload_n13 unit_n13 0 0 vdd vdd line_n13 sky130_fd_sc_hd__inv_1
xload_n14 unit_n14 0 0 vdd vdd line_n14 sky130_fd_sc_hd__inv_1
xload_n15 unit_n15 0 0 vdd vdd line_n15 sky130_fd_sc_hd__inv_1
xload_n16 unit_n16 0 0 vdd vdd line_n16 sky130_fd_sc_hd__inv_1
xload_n17 unit_n17 0 0 vdd vdd line_n17 sky130_fd_sc_hd__inv_1
xload_n18 unit_n18 0 0 vdd vdd line_n18 sky130_fd_sc_hd__inv_1
xload_n19 unit_n19 0 0 vdd vdd line_n19 sky130_fd_sc_hd__inv_1
xload_n20 unit_n20 0 0 vdd vdd line_n20 sky130_fd_sc_hd__inv_1
xload_n21 unit_n21 0 0 vdd vdd line_n21 sky130_fd_sc_hd__inv_1
xload_n22 unit_n22 0 0 vdd vdd line_n22 sky130_fd_sc_hd__inv_1
xload_n23 unit_n23 0 0 vdd vdd line_n23 sky130_fd_sc_hd__inv_1
xload_n24 unit_n24 0 0 vdd vdd line_n24 sky130_fd_sc_hd__inv_1
xload_n25 unit_n25 0 0 vdd vdd line_n25 sky130_fd_sc_hd__inv_1
xload_n26 unit_n26 0 0 vdd vdd line_n26 sky130_fd_sc_hd__inv_1
xload_n27 unit_n27 0 0 vdd vdd line_n27 sky130_fd_sc_hd__inv_1
xload_n28 unit_n28 0 0 vdd vdd line_n28 sky130_fd_sc_hd__inv_1
xload_n29 unit_n29 0 0 vdd vdd line_n29 sky130_fd_sc_hd__inv_1
xload_n30 unit_n30 0 0 vdd vdd line_n30 sky130_fd_sc_hd__inv_1
xload_n31 unit_n31 0 0 vdd vdd line_n31 sky130_fd_sc_hd__inv_1
xload_n32 unit_n32 0 0 vdd vdd line_n32 sky130_fd_sc_hd__inv_1
xload_n33 unit_n33 0 0 vdd vdd line_n33 sky130_fd_sc_hd__inv_1
xload_n34 unit_n34 0 0 vdd vdd line_n34 sky130_fd_sc_hd__inv_1
xload_n35 unit_n35 0 0 vdd vdd line_n35 sky130_fd_sc_hd__inv_1
xload_n36 unit_n36 0 0 vdd vdd line_n36 sky130_fd_sc_hd__inv_1
xload_n37 unit_n37 0 0 vdd vdd line_n37 sky130_fd_sc_hd__inv_1
xload_n38 unit_n38 0 0 vdd vdd line_n38 sky130_fd_sc_hd__inv_1
xload_n39 unit_n39 0 0 vdd vdd line_n39 sky130_fd_sc_hd__inv_1
xload_n40 unit_n40 0 0 vdd vdd line_n40 sky130_fd_sc_hd__inv_1
xload_n41 unit_n41 0 0 vdd vdd line_n41 sky130_fd_sc_hd__inv_1
xload_n42 unit_n42 0 0 vdd vdd line_n42 sky130_fd_sc_hd__inv_1
xload_n43 unit_n43 0 0 vdd vdd line_n43 sky130_fd_sc_hd__inv_1
xload_n44 unit_n44 0 0 vdd vdd line_n44 sky130_fd_sc_hd__inv_1
xload_n45 unit_n45 0 0 vdd vdd line_n45 sky130_fd_sc_hd__inv_1
xload_n46 unit_n46 0 0 vdd vdd line_n46 sky130_fd_sc_hd__inv_1
xload_n47 unit_n47 0 0 vdd vdd line_n47 sky130_fd_sc_hd__inv_1
xload_n48 unit_n48 0 0 vdd vdd line_n48 sky130_fd_sc_hd__inv_1
xload_n49 unit_n49 0 0 vdd vdd line_n49 sky130_fd_sc_hd__inv_1
xload_n50 unit_n50 0 0 vdd vdd line_n50 sky130_fd_sc_hd__inv_1
xload_n51 unit_n51 0 0 vdd vdd line_n51 sky130_fd_sc_hd__inv_1
xload_n52 unit_n52 0 0 vdd vdd line_n52 sky130_fd_sc_hd__inv_1
xload_n53 unit_n53 0 0 vdd vdd line_n53 sky130_fd_sc_hd__inv_1
xload_n54 unit_n54 0 0 vdd vdd line_n54 sky130_fd_sc_hd__inv_1
xload_n55 unit_n55 0 0 vdd vdd line_n55 sky130_fd_sc_hd__inv_1
xload_n56 unit_n56 0 0 vdd vdd line_n56 sky130_fd_sc_hd__inv_1
xload_n57 unit_n57 0 0 vdd vdd line_n57 sky130_fd_sc_hd__inv_1
xload_n58 unit_n58 0 0 vdd vdd line_n58 sky130_fd_sc_hd__inv_1
xload_n59 unit_n59 0 0 vdd vdd line_n59 sky130_fd_sc_hd__inv_1
xload_n60 unit_n60 0 0 vdd vdd line_n60 sky130_fd_sc_hd__inv_1
xload_n61 unit_n61 0 0 vdd vdd line_n61 sky130_fd_sc_hd__inv_1
xload_n62 unit_n62 0 0 vdd vdd line_n62 sky130_fd_sc_hd__inv_1
xload_tap_p0 tap_p0 0 0 vdd vdd tap_p0_out sky130_fd_sc_hd__buf_1
xload_tap_p1 tap_p1 0 0 vdd vdd tap_p1_out sky130_fd_sc_hd__buf_1
xload_tap_p2 tap_p2 0 0 vdd vdd tap_p2_out sky130_fd_sc_hd__buf_1
xload_tap_p3 tap_p3 0 0 vdd vdd tap_p3_out sky130_fd_sc_hd__buf_1
xload_tap_n0 tap_n0 0 0 vdd vdd tap_n0_out sky130_fd_sc_hd__buf_1
xload_tap_n1 tap_n1 0 0 vdd vdd tap_n1_out sky130_fd_sc_hd__buf_1
xload_tap_n2 tap_n2 0 0 vdd vdd tap_n2_out sky130_fd_sc_hd__buf_1
xload_tap_n3 tap_n3 0 0 vdd vdd tap_n3_out sky130_fd_sc_hd__buf_1
xload_done done 0 0 vdd vdd done_out sky130_fd_sc_hd__buf_2
xload_dout0 dout0 0 0 vdd vdd dout0_out sky130_fd_sc_hd__inv_1
xload_dout1 dout1 0 0 vdd vdd dout1_out sky130_fd_sc_hd__inv_1
xload_dout2 dout2 0 0 vdd vdd dout2_out sky130_fd_sc_hd__inv_1
xload_dout3 dout3 0 0 vdd vdd dout3_out sky130_fd_sc_hd__inv_1
xload_dout4 dout4 0 0 vdd vdd dout4_out sky130_fd_sc_hd__inv_1
xload_dout5 dout5 0 0 vdd vdd dout5_out sky130_fd_sc_hd__inv_1
xload_dout6 dout6 0 0 vdd vdd dout6_out sky130_fd_sc_hd__inv_1
xload_dout7 dout7 0 0 vdd vdd dout7_out sky130_fd_sc_hd__inv_1
xload_dout8 dout8 0 0 vdd vdd dout8_out sky130_fd_sc_hd__inv_1
xload_dout9 dout9 0 0 vdd vdd dout9_out sky130_fd_sc_hd__inv_1
xload_scan scan_out 0 0 vdd vdd scan_out_load sky130_fd_sc_hd__inv_1

.csparam half = {vdd/2}

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(unit_p0) v(unit_p62) v(unit_n0) v(unit_n62) v(tap_p3) v(tap_n0) v(tap_n1) v(tap_n2) v(tap_n3)
tran 1n 2460n
let failed = 0
let wrong_codes = 0
let missing_done = 0

* read DOUT and DONE 20 ns before each track phase
let expected = vector(4)
let expected[0] = 677
let expected[1] = 268
let expected[2] = 700
let expected[3] = 520
let index = 0
foreach at 630n 1230n 1830n 2430n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(dout$bit) at=$at
    if level < 0
      let failed = failed + 1
    end
    if level > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  let done_level = -1
  meas tran done_level find v(done) at=$at
  if done_level < 0
    let failed = failed + 1
  end
  if done_level < half
    let missing_done = missing_done + 1
  end
  if code <> expected[index]
    let wrong_codes = wrong_codes + 1
  end
  print code
  let index = index + 1
end

* bit order of the vectors: reset map while tracking, and the taps of 677 (t = 5)
let order_errors = 0
foreach net unit_p0 unit_n62 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3
  let seen_$net = -1
end
meas tran seen_unit_p0 find v(unit_p0) at=140n
meas tran seen_unit_n62 find v(unit_n62) at=140n
meas tran seen_tap_p3 find v(tap_p3) at=140n
meas tran seen_tap_n0 find v(tap_n0) at=630n
meas tran seen_tap_n1 find v(tap_n1) at=630n
meas tran seen_tap_n2 find v(tap_n2) at=630n
meas tran seen_tap_n3 find v(tap_n3) at=630n
foreach net unit_p0 unit_n62 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3
  if seen_$net < 0
    let failed = failed + 1
  end
end
* a unit line is low where its bottom plate stands at VREFP: high for P unit 0 and N unit 62
let order_errors = (seen_unit_p0 lt half) + (seen_unit_n62 lt half) + (seen_tap_p3 lt half)
let order_errors = order_errors + (seen_tap_n0 lt half) + (seen_tap_n1 gt half) + (seen_tap_n2 lt half) + (seen_tap_n3 gt half)
let measures_failed = failed
print wrong_codes missing_done order_errors measures_failed

* report the simulator's own time
rusage all
.endc

.end
