* andante ADC macro

.subckt andante_adc
+ VDD VSS VREFP VREFN VINP VINN CLK RST_N RANGE TEST DELAY0 DELAY1
+ SCAN_CLK SCAN_EN SCAN_IN SCAN_OUT DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DONE

* buffer the digital pins
xpin_rst RST_N VSS VSS VDD VDD RST_NB sky130_fd_sc_hd__buf_2
xpin_range RANGE VSS VSS VDD VDD RANGE_B sky130_fd_sc_hd__buf_1
xpin_test TEST VSS VSS VDD VDD TEST_B sky130_fd_sc_hd__buf_1
xpin_delay0 DELAY0 VSS VSS VDD VDD DELAY0_B sky130_fd_sc_hd__buf_1
xpin_delay1 DELAY1 VSS VSS VDD VDD DELAY1_B sky130_fd_sc_hd__buf_1
xpin_sclk SCAN_CLK VSS VSS VDD VDD SCAN_CLK_B sky130_fd_sc_hd__buf_1
xpin_sen SCAN_EN VSS VSS VDD VDD SCAN_EN_B sky130_fd_sc_hd__buf_1
xpin_sin SCAN_IN VSS VSS VDD VDD SCAN_IN_B sky130_fd_sc_hd__buf_1

* sample
xclock CLK RST_NB TRACK_P TRACK_N TRACK_T TRACK_L VDD VSS sample_clock
xswitch_p VINP TOPP TRACK_P VDD VSS bootstrap_switch
xswitch_n VINN TOPN TRACK_N VDD VSS bootstrap_switch

* DAC sides and reference decoupling
xdac_p TOPP
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11
+ LP12 LP13 LP14 LP15 LP16 LP17 LP18 LP19 LP20 LP21 LP22 LP23
+ LP24 LP25 LP26 LP27 LP28 LP29 LP30 LP31 LP32 LP33 LP34 LP35
+ LP36 LP37 LP38 LP39 LP40 LP41 LP42 LP43 LP44 LP45 LP46 LP47
+ LP48 LP49 LP50 LP51 LP52 LP53 LP54 LP55 LP56 LP57 LP58 LP59
+ LP60 LP61 LP62 TAPP0 TAPP1 TAPP2 TAPP3 VREFP VREFN VDD VSS dac_side_p
xdac_n TOPN
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11
+ LN12 LN13 LN14 LN15 LN16 LN17 LN18 LN19 LN20 LN21 LN22 LN23
+ LN24 LN25 LN26 LN27 LN28 LN29 LN30 LN31 LN32 LN33 LN34 LN35
+ LN36 LN37 LN38 LN39 LN40 LN41 LN42 LN43 LN44 LN45 LN46 LN47
+ LN48 LN49 LN50 LN51 LN52 LN53 LN54 LN55 LN56 LN57 LN58 LN59
+ LN60 LN61 LN62 TAPN0 TAPN1 TAPN2 TAPN3 VREFP VREFN VDD VSS dac_side_n
xdecap VREFP VREFN VSS reference_decap

* supply decoupling: about 96 pF, damped by 2 ohm, so that the supply pins' package
* inductance does not ring for tens of nanoseconds after each decision
xsupply_decap VDD VSS supply_decap

* compare and pace the trials
xbias VBP VBN VDD VSS bias
xcomparator TOPP TOPN CKC DEC READY VBP VDD VSS comparator
xtimer TRACK_T READY DONE RST_NB DELAY0_B DELAY1_B CKC FORCE STEP VDD VSS async_timer

* estimated wire loads of the timing nets, about 150 um each
cw_ckc CKC VSS 20f
cw_ready READY VSS 20f
cw_dec DEC VSS 20f
cw_force FORCE VSS 20f

* estimated wire loads of the sample clocks, about 100 um to each switch, and of the comparator bias
cw_track_p TRACK_P VSS 15f
cw_track_n TRACK_N VSS 15f
cw_vbp VBP VSS 15f

* receive the comparator and the clock into the logic
xrx_track TRACK_L VSS VSS VDD VDD TRACK_LB sky130_fd_sc_hd__buf_1
* STEP, the timer's widened step clock, rises with READY or FORCE and is held to the next CKC.
* It already includes FORCE, so the logic's FORCE input is held low.
xrx_ready STEP VSS VSS VDD VDD READY_L sky130_fd_sc_hd__buf_1
xrx_force VSS VSS VSS VDD VDD FORCE_L sky130_fd_sc_hd__buf_1
xrx_dec DEC VSS VSS VDD VDD DEC_L sky130_fd_sc_hd__buf_1

* SAR logic
xlogic VDD VSS RST_NB TRACK_LB READY_L FORCE_L DEC_L RANGE_B TEST_B SCAN_CLK_B SCAN_EN_B SCAN_IN_B
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11
+ LP12 LP13 LP14 LP15 LP16 LP17 LP18 LP19 LP20 LP21 LP22 LP23
+ LP24 LP25 LP26 LP27 LP28 LP29 LP30 LP31 LP32 LP33 LP34 LP35
+ LP36 LP37 LP38 LP39 LP40 LP41 LP42 LP43 LP44 LP45 LP46 LP47
+ LP48 LP49 LP50 LP51 LP52 LP53 LP54 LP55 LP56 LP57 LP58 LP59
+ LP60 LP61 LP62 LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8
+ LN9 LN10 LN11 LN12 LN13 LN14 LN15 LN16 LN17 LN18 LN19 LN20
+ LN21 LN22 LN23 LN24 LN25 LN26 LN27 LN28 LN29 LN30 LN31 LN32
+ LN33 LN34 LN35 LN36 LN37 LN38 LN39 LN40 LN41 LN42 LN43 LN44
+ LN45 LN46 LN47 LN48 LN49 LN50 LN51 LN52 LN53 LN54 LN55 LN56
+ LN57 LN58 LN59 LN60 LN61 LN62 TAP_P0 TAP_P1 TAP_P2 TAP_P3 TAP_N0 TAP_N1
+ TAP_N2 TAP_N3 DONE_L DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 SCAN_OUT andante_logic

* The logic's output cells drive the unit lines, the ladder taps and the timer. A unit line
* drives only the gate of its unit's own inverter, so it needs no line driver of its own:
* a low line puts the unit's bottom plate at VREFP.

* estimated wire load, about 100 um of met2 from the logic to each unit
cw_lp0 LP0 VSS 15f
cw_lp1 LP1 VSS 15f
cw_lp2 LP2 VSS 15f
cw_lp3 LP3 VSS 15f
cw_lp4 LP4 VSS 15f
cw_lp5 LP5 VSS 15f
cw_lp6 LP6 VSS 15f
cw_lp7 LP7 VSS 15f
cw_lp8 LP8 VSS 15f
cw_lp9 LP9 VSS 15f
cw_lp10 LP10 VSS 15f
cw_lp11 LP11 VSS 15f
cw_lp12 LP12 VSS 15f
cw_lp13 LP13 VSS 15f
cw_lp14 LP14 VSS 15f
cw_lp15 LP15 VSS 15f
cw_lp16 LP16 VSS 15f
cw_lp17 LP17 VSS 15f
cw_lp18 LP18 VSS 15f
cw_lp19 LP19 VSS 15f
cw_lp20 LP20 VSS 15f
cw_lp21 LP21 VSS 15f
cw_lp22 LP22 VSS 15f
cw_lp23 LP23 VSS 15f
cw_lp24 LP24 VSS 15f
cw_lp25 LP25 VSS 15f
cw_lp26 LP26 VSS 15f
cw_lp27 LP27 VSS 15f
cw_lp28 LP28 VSS 15f
cw_lp29 LP29 VSS 15f
cw_lp30 LP30 VSS 15f
cw_lp31 LP31 VSS 15f
cw_lp32 LP32 VSS 15f
cw_lp33 LP33 VSS 15f
cw_lp34 LP34 VSS 15f
cw_lp35 LP35 VSS 15f
cw_lp36 LP36 VSS 15f
cw_lp37 LP37 VSS 15f
cw_lp38 LP38 VSS 15f
cw_lp39 LP39 VSS 15f
cw_lp40 LP40 VSS 15f
cw_lp41 LP41 VSS 15f
cw_lp42 LP42 VSS 15f
cw_lp43 LP43 VSS 15f
cw_lp44 LP44 VSS 15f
cw_lp45 LP45 VSS 15f
cw_lp46 LP46 VSS 15f
cw_lp47 LP47 VSS 15f
cw_lp48 LP48 VSS 15f
cw_lp49 LP49 VSS 15f
cw_lp50 LP50 VSS 15f
cw_lp51 LP51 VSS 15f
cw_lp52 LP52 VSS 15f
cw_lp53 LP53 VSS 15f
cw_lp54 LP54 VSS 15f
cw_lp55 LP55 VSS 15f
cw_lp56 LP56 VSS 15f
cw_lp57 LP57 VSS 15f
cw_lp58 LP58 VSS 15f
cw_lp59 LP59 VSS 15f
cw_lp60 LP60 VSS 15f
cw_lp61 LP61 VSS 15f
cw_lp62 LP62 VSS 15f
cw_ln0 LN0 VSS 15f
cw_ln1 LN1 VSS 15f
cw_ln2 LN2 VSS 15f
cw_ln3 LN3 VSS 15f
cw_ln4 LN4 VSS 15f
cw_ln5 LN5 VSS 15f
cw_ln6 LN6 VSS 15f
cw_ln7 LN7 VSS 15f
cw_ln8 LN8 VSS 15f
cw_ln9 LN9 VSS 15f
cw_ln10 LN10 VSS 15f
cw_ln11 LN11 VSS 15f
cw_ln12 LN12 VSS 15f
cw_ln13 LN13 VSS 15f
cw_ln14 LN14 VSS 15f
cw_ln15 LN15 VSS 15f
cw_ln16 LN16 VSS 15f
cw_ln17 LN17 VSS 15f
cw_ln18 LN18 VSS 15f
cw_ln19 LN19 VSS 15f
cw_ln20 LN20 VSS 15f
cw_ln21 LN21 VSS 15f
cw_ln22 LN22 VSS 15f
cw_ln23 LN23 VSS 15f
cw_ln24 LN24 VSS 15f
cw_ln25 LN25 VSS 15f
cw_ln26 LN26 VSS 15f
cw_ln27 LN27 VSS 15f
cw_ln28 LN28 VSS 15f
cw_ln29 LN29 VSS 15f
cw_ln30 LN30 VSS 15f
cw_ln31 LN31 VSS 15f
cw_ln32 LN32 VSS 15f
cw_ln33 LN33 VSS 15f
cw_ln34 LN34 VSS 15f
cw_ln35 LN35 VSS 15f
cw_ln36 LN36 VSS 15f
cw_ln37 LN37 VSS 15f
cw_ln38 LN38 VSS 15f
cw_ln39 LN39 VSS 15f
cw_ln40 LN40 VSS 15f
cw_ln41 LN41 VSS 15f
cw_ln42 LN42 VSS 15f
cw_ln43 LN43 VSS 15f
cw_ln44 LN44 VSS 15f
cw_ln45 LN45 VSS 15f
cw_ln46 LN46 VSS 15f
cw_ln47 LN47 VSS 15f
cw_ln48 LN48 VSS 15f
cw_ln49 LN49 VSS 15f
cw_ln50 LN50 VSS 15f
cw_ln51 LN51 VSS 15f
cw_ln52 LN52 VSS 15f
cw_ln53 LN53 VSS 15f
cw_ln54 LN54 VSS 15f
cw_ln55 LN55 VSS 15f
cw_ln56 LN56 VSS 15f
cw_ln57 LN57 VSS 15f
cw_ln58 LN58 VSS 15f
cw_ln59 LN59 VSS 15f
cw_ln60 LN60 VSS 15f
cw_ln61 LN61 VSS 15f
cw_ln62 LN62 VSS 15f

xtap_p0 TAP_P0 VSS VSS VDD VDD TAPP0 sky130_fd_sc_hd__buf_1
xtap_p1 TAP_P1 VSS VSS VDD VDD TAPP1 sky130_fd_sc_hd__buf_1
xtap_p2 TAP_P2 VSS VSS VDD VDD TAPP2 sky130_fd_sc_hd__buf_1
xtap_p3 TAP_P3 VSS VSS VDD VDD TAPP3 sky130_fd_sc_hd__buf_1
xtap_n0 TAP_N0 VSS VSS VDD VDD TAPN0 sky130_fd_sc_hd__buf_1
xtap_n1 TAP_N1 VSS VSS VDD VDD TAPN1 sky130_fd_sc_hd__buf_1
xtap_n2 TAP_N2 VSS VSS VDD VDD TAPN2 sky130_fd_sc_hd__buf_1
xtap_n3 TAP_N3 VSS VSS VDD VDD TAPN3 sky130_fd_sc_hd__buf_1
xdone DONE_L VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends andante_adc
