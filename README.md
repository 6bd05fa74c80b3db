# andante

andante is a 10-bit, 1 MS/s differential SAR ADC hard macro for a SKY130 microcontroller. Its capacitive DAC is built from unit capacitors that can be reassigned among the SAR trial groups after fabrication, through a scan register, so that their mismatch cancels. It offers two input ranges (10 bits over 2.4 Vpp, or 9 bits over 1.2 Vpp at the same 2.34 mV LSB) and holds its codes while the MCU's logic disturbs the shared supply.

This is a first cut: every analog block is drawn as transistors and the whole macro converts in ngspice, with the SAR logic co-simulated from its RTL. No block is laid out yet, and the model, the assignment search and the logic's flow are still to come.

## Block diagram

```
 VINP --[bootstrap_switch]--+-- TOPP -------------------+
                            |                           |
          [dac_side_p: 63 dac_unit, ladder_unit,   [preamp]--[double_tail_latch]-- DEC, READY
                       reference_ladder]                |            |
 VINN --[bootstrap_switch]--+-- TOPN -------------------+            v
          [dac_side_n]                                        [async_timer] <-- DELAY[1:0]
               ^  126 unit lines, 2 x 4 tap bits                |  CKC, FORCE
               |  (kit inverters and buffers)                   v
               +-------------------------------------- [andante_logic, SystemVerilog]
 CLK --[sample_clock]--> switches, timer, logic       <-- RST_N RANGE TEST SCAN_*
 VREFP/VREFN --[reference_decap]--> unit drivers, ladders    --> DOUT[9:0] DONE SCAN_OUT
                  [bias] --> preamp tail, timer currents
```

## Results

The figures below come from the schematic: every analog block as transistors with estimated wire loads, and the logic co-simulated from its RTL (as synthesised kit cells in the power bench). The table is filled from the sign-off run of signoff/adc.toml; rows that are not met, and the parts not yet built, are listed in signoff/pending with their reasons.

| Row of the specification | Limit | Figure | Where | Source |
|---|---|---|---|---|
| function: DC codes in both ranges after a scrambled map, error beyond the 4% gain allowance | at most 2 LSB | 0.00 LSB | every corner | schematic |
| function_typical: a 125 kHz sine sampled at 1 MS/s | at most 2 LSB | 0.00 LSB | tt | schematic |
| startup: first two conversions after the supplies ramp from zero | at most 2 LSB | 0.00 LSB | every corner | schematic |
| conversion_time: sample edge to DONE, worst of 16 | at most 700 ns | 468.8 ns | ss_cold | schematic |
| dc_linearity: 16 DC inputs, distance from the end-point line | at most 2 LSB | 0.74 LSB | tt | schematic |
| dc_linearity_mismatch: the same with kit mismatch, 3 fixed seeds | at most 2 LSB | 1.07 LSB | tt, worst of 3 samples | schematic |
| gain_error | at most 4% | 2.06% | ff_hot | schematic |
| supply_ripple: 30 mVpp at 5 MHz and switching logic, distance from quiet codes | at most 1 LSB | 0 LSB | every corner, both ranges | schematic |
| comparator_noise: estimate from .noise on the preamp, latch noise left out | at most 0.45 LSB rms (stretch 0.3) | 0.209 LSB rms | ff_hot | schematic |
| power at 1.8 V and 1 MS/s, reference and ladders included, logic as kit cells | at most 600 uW | 135.0 uW (VDD 71.7, reference and ladders 63.4) | tt | schematic |
| power_codes (the project's own row): the power bench's conversion with the synthesised logic as kit cells | at most 2 LSB | 0 LSB (703 for ideal 700) | tt | schematic, logic as kit cells |
| logic_bench and logic_reset: Icarus testbench around a behavioural array, reset test | 0 failures, 0 unknown outputs | 0 and 0 | no corner | RTL |
| inl_reassigned, sndr_range0, sndr_range1, model_agreement | see the specification | not built yet | | model |
| flow_routing, flow_setup_slack, flow_hold_slack | see the specification | not built yet | | flow |

Each figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low), from the whole sign-off run of signoff/adc.toml in the run of .ci/run on a clean clone of this tree that started at 12:28 on 2026-12-23 (75 minutes on 8 cores, SIGNOFF OPEN: every row that failed is on the pending list). An earlier whole run that day gave the same figures. TEST conversions at tt with the inputs shorted read 519 with P unit 0 under test and 519 with N unit 0 (`make test-mode`), and 518 and 518 with a -1 LSB differential input standing in for a negative comparator offset (`make test-mode OFFSET=-0.00234`), where an early first decision would read 511. The block budgets (switch, clock, DAC and ladder settling, preamp, latch, bias, timer) have their own rows in signoff/sampling.toml, signoff/comparator.toml and signoff/timer.toml; the timer's rows are run from a 2 uA stand-in for the bias block. Those three configurations also run at the crossings ss_hot (1.62 V, 85 C, R and C high) and ff_cold (1.98 V, -40 C, R and C low), where every row was met in a run of each on 2026-12-23.

## Getting started

The project needs the EDA tools of this machine image (xschem, ngspice 45 with its Icarus co-simulation, Icarus Verilog, Yosys with read_slang) and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
./andante convert        # installs what is missing, builds, converts 0.3 V at tt and prints the code
./andante test           # installs what is missing, builds, and runs the project's tests
```

`./andante convert 0.5` converts another differential input. `make test-mode OFFSET=-0.00234` runs one TEST conversion with P unit 0 under test and one with N unit 0, with an optional differential offset in volts. `make signoff` runs every sign-off configuration whole, as CI does.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the MCU logic |
| VREFP, VREFN | reference | 1.2 V and its return, separate from VSS up to the pins |
| VINP, VINN | analog input | 0 to 1.2 V each, common mode 0.6 V |
| CLK | input | 1 MHz; high tracks for 250 to 300 ns, the falling edge samples, the low phase of 700 ns or more converts |
| RST_N | input | asynchronous reset; hold it low while the supplies ramp. It loads the reset map and holds the switches off so that their boost capacitors charge |
| RANGE | input | 0: 10 bits over 2.4 Vpp; 1: 9 bits over 1.2 Vpp, reading 256 to 767 |
| DELAY[1:0] | input | settling delay: 0 is the default, 1 is about half of it, 2 about twice and 3 about 1.5 times |
| TEST | input | weight measurement (works as RANGE 1) |
| SCAN_CLK, SCAN_EN, SCAN_IN, SCAN_OUT | input, output | scan register of the group map, 2 x 63 x 3 bits |
| DOUT[9:0], DONE | output | DONE rises when DOUT is valid and falls at the next track phase |

## Operation

The code is offset binary, 512 at zero differential input. While CLK is high both bootstrapped switches track and the array sits at the mid-code of the range (512 in RANGE 0, 768 in RANGE 1). At the falling edge the switches open and the asynchronous timer starts the comparator one settling delay later. Each decision clocks the logic, which keeps or clears the trial bit and sets the next one: the groups of 32, 16, 8, 4, 2 and 1 units take the six upper bits and the ladder unit takes the last four, one 75 mV ladder step being one LSB. A trial whose decision has not come 30 ns after the comparator clock is forced. In RANGE 1 the 32-group stays at its sampling level and DOUT reads 256 + D[8:0].

Each unit has a 3-bit map entry: 0 to 5 put it in the group of 1 to 32 units, 6 parks it with the 32-group, 7 makes it the unit under test. The chain shifts on SCAN_CLK while SCAN_EN is high, SCAN_IN entering bit 0; P unit i is bits 3i+2 to 3i and N unit i is bits 189+3i+2 to 189+3i. Bit 377 is shifted in first and appears on SCAN_OUT. Every unit line is held while SCAN_EN is high, and conversions are not valid during a scan. Reset loads a map in which units 0 to 31 form the 32-group, 32 to 47 the 16-group, and so on down to unit 62 alone in the 1-group.

In TEST, the first comparator decision is discarded: at its clock the unit under test steps toward its 0 level (about +8 LSB), and the nine real decisions follow, each one settling delay later. With the inputs shorted, a TEST conversion lands near DOUT 520, where only the ladder unit resolves, so every unit is measured against the same ruler. The MCU rotates the map so that each unit takes its turn.

## Tree

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| spice/ | the levels above: dac_side (the array of one side), comparator, andante_adc, and the co-simulation wrapper of the logic |
| rtl/ | andante_logic in SystemVerilog; rtl/cosim/ holds its co-simulation view, which splits the 63-bit unit vectors for ngspice's 32-bit ports |
| benches/ | plain ngspice decks of the macro (harness.spice feeds it as the MCU does) and benches/blocks/ for the leaf cells; codes.tcl computes the conversion figures |
| flow/ | synthesis of the logic and its conversion to a SPICE netlist of kit cells |
| signoff/ | adc.toml (the specification table, including an unchanged copy of the locked limits), block configurations, and the pending list |
| tests/ | tests of the measurement scripts, the logic testbench, planted faults and generated bench inputs |
| doc/ | the design review record, CPU times and the design failures met so far |

## Known limits of this cut

The pending list, signoff/pending, names every row that is not met and every part not yet built, with its reason; CI prints it on every run. The main ones are the real-number model and the assignment search, the layout of dac_side, and the logic's OpenROAD flow. One conversion costs 2.3 to 3 CPU-minutes on the schematic and a scan-in of the map about six conversions, so the whole sign-off run takes about 110 minutes on eight cores (doc/cpu_time.rst). The timer's default settling delay, sized against a 2 uA bias, reads 44 ns at ss_cold with the real bias block; the conversion still ends within 469 ns there.
