# andante

andante is a 10-bit, 1 MS/s differential SAR ADC hard macro for a SKY130 microcontroller. Its capacitive DAC is built from unit capacitors that can be reassigned among the SAR trial groups after fabrication, through a scan register, so that their mismatch cancels. It offers two input ranges (10 bits over 2.4 Vpp, or 9 bits over 1.2 Vpp at the same 2.34 mV LSB) and holds its codes while the MCU's logic disturbs the shared supply.

The macro is not signed off yet: `signoff run signoff/adc.toml` ends SIGNOFF OPEN, because the real-number model, the assignment search, the logic's OpenROAD flow and the datasheet are still to come. Every analog block is drawn as transistors and the whole macro converts in ngspice at every corner, with the SAR logic co-simulated from its RTL. One side's DAC array is drawn in Magic, signed off extracted on its own (signoff/dac_array.toml, SIGNOFF PASS), and its extraction stands in both sides of the macro in every macro bench; the other blocks are schematics with estimated wire loads.

## Block diagram

```
 VINP --[bootstrap_switch]--+-- TOPP -------------------+
                            |                           |
          [dac_side_p: dac_array (63 dac_unit,     [preamp]--[double_tail_latch]-- DEC, READY
           ladder_unit), reference_ladder]              |            |
 VINN --[bootstrap_switch]--+-- TOPN -------------------+            v
          [dac_side_n]                                        [async_timer] <-- DELAY[1:0]
               ^  126 unit lines, 2 x 4 tap bits                |  CKC, FORCE, STEP
               |  (the logic's own output cells)                v
               +-------------------------------------- [andante_logic, SystemVerilog]
 CLK --[sample_clock]--> switches, timer, logic       <-- RST_N RANGE TEST SCAN_*
 VREFP/VREFN --[reference_decap]--> unit drivers, ladders    --> DOUT[9:0] DONE SCAN_OUT
 VDD/VSS --[supply_decap, 100 pF behind 2 ohm]   [bias] --> preamp tail
```

## Results

The figures below come from the schematic: every analog block as transistors with estimated wire loads, and the logic co-simulated from its RTL. They were read from the run of .ci/run on a clean clone of commit 5322529 (empty HOME, CI=true) that started at 22:48 on 2026-12-23. In that run the block configurations and the drawn array each ended SIGNOFF PASS; the macro's configuration had finished the benches below and was still running its power, noise and aggressor benches when this table was written, so those rows give the earlier runs named beside them.

| Row of the specification | Limit | Figure | Where | Source |
|---|---|---|---|---|
| function: DC codes in both ranges after a scrambled map, error beyond the 4% gain allowance | at most 2 LSB | 0 LSB | every corner | schematic, clean run |
| function_typical: a 125 kHz sine sampled at 1 MS/s | at most 2 LSB | 0 LSB | tt | schematic, clean run |
| startup: first two conversions after the supplies ramp from zero | at most 2 LSB | 0 LSB | every corner | schematic, clean run |
| conversion_time: sample edge (CLK pin) to DONE, worst of 16 | at most 700 ns | 244.9 ns | tt, mismatch sample 1 | schematic, clean run |
| dc_linearity: 16 DC inputs, distance from the end-point line | at most 2 LSB | 0.67 LSB | ss_cold | schematic, clean run |
| dc_linearity_mismatch: the same with kit mismatch | at most 2 LSB | 0.80 LSB | tt, worst of 3 samples | schematic, clean run |
| gain_error | at most 4% | 1.69% | ff_hot | schematic, clean run |
| supply_ripple: 30 mVpp at 5 MHz and the aggressor, distance from quiet codes | at most 1 LSB | 0 LSB | every corner, both ranges | schematic, clean run |
| comparator_noise: estimate from .noise on the preamp, latch noise left out | at most 0.45 LSB rms (stretch 0.3) | 0.202 LSB rms at tt, 0.246 at ff_hot | block configuration, five corners | schematic, signoff/comparator.toml |
| power at 1.8 V and 1 MS/s, reference and ladders included, logic as kit cells | at most 600 uW | 102.9 uW at ss_cold; tt not finished | ss_cold | schematic, a run of the power bench with chgtol 1e-12 |
| power_codes (the project's own row): the power bench's conversion with the synthesised logic as kit cells | at most 2 LSB | 0 LSB (702 for ideal 700, 177.9 ns) | ss_cold | the same run |
| logic_bench and logic_reset: Icarus testbench around a behavioural array, reset test | 0 failures, 0 unknown outputs | not finished in the clean run | no corner | RTL |
| array_settling (signoff/dac_array.toml) | at most 0.25 LSB | 0.052 LSB | ss_cold | extracted layout, SIGNOFF PASS |
| inl_reassigned, sndr_range0, sndr_range1, model_agreement | see the specification | not built yet | | model |
| flow_routing, flow_setup_slack, flow_hold_slack | see the specification | not built yet | | flow |

The block budgets (switch, clock, DAC and ladder settling, preamp, latch, bias, timer, unit mismatch) have their own rows in signoff/sampling.toml, signoff/comparator.toml and signoff/timer.toml, met at tt, ss_cold, ff_hot, ss_hot and ff_cold; doc/crossings.rst gives the runs at four more crossings. The unit capacitance sigma from kit mismatch is 0.095% and 0.081% for two seeds (128 units, dac_unit_sigma). The drawn array's units have a mean capacitance to the top plate of 56.43 fF, and the largest systematic spread, edge against centre, is -0.012% (``make unit-caps``, extracted layout).

## Getting started

The project needs the EDA tools of this machine image (xschem, ngspice 45 with its Icarus co-simulation, Icarus Verilog, Yosys with read_slang, Magic, netgen and KLayout) and `signoff`, the project's sign-off command, which judges every configuration in signoff/. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
./andante convert        # installs what is missing, builds, converts 0.3 V at tt and prints the code
./andante test           # installs what is missing, builds, and runs the project's tests
```

`./andante convert 0.5` converts another differential input, given in volts from -1.2 to +1.2 V; it prints the code, the ideal code and the time from the sample edge to DONE, and takes about two minutes. The other targets are make targets:

| Target | What it runs |
|---|---|
| `make signoff` | every sign-off configuration whole, as CI does |
| `make test-mode OFFSET=-0.00234` | one TEST conversion with P unit 0 under test and one with N unit 0, each after its own scan-in, run side by side, with an optional differential offset in volts |
| `make reference` | the dc bench at tt with the sign-off's simulator settings and with tight reference settings, codes side by side |
| `make crossings` | every block bench and the single bench at the crossings of the supply, temperature and passive ranges |
| `make layout` | the DAC array's layout, painted by layout/dac_array.tcl into build/layout/ |
| `make extraction` | the drawn array's extraction as the macro's benches simulate it (flow/lump_couplings.tcl) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the MCU logic |
| VREFP, VREFN | reference | 1.2 V and its return, separate from VSS up to the pins |
| VINP, VINN | analog input | 0 to 1.2 V each, common mode 0.6 V |
| CLK | input | 1 MHz; high tracks for 250 to 300 ns, the falling edge samples, the low phase of 700 ns or more converts |
| RST_N | input | asynchronous reset; hold it low while the supplies ramp. It loads the reset map and holds the switches off so that their boost capacitors charge |
| RANGE | input | 0: 10 bits over 2.4 Vpp; 1: 9 bits over 1.2 Vpp, reading 256 to 767 |
| DELAY[1:0] | input | settling delay: 0 is the default (about 21 ns), 1 is about half of it, 2 about twice and 3 about 1.5 times |
| TEST | input | weight measurement (works as RANGE 1) |
| SCAN_CLK, SCAN_EN, SCAN_IN, SCAN_OUT | input, output | scan register of the group map, 2 x 63 x 3 bits, shifted at up to 200 MHz |
| DOUT[9:0], DONE | output | DONE rises when DOUT is valid and falls at the next track phase |

## Operation

The code is offset binary, 512 at zero differential input. While CLK is high both bootstrapped switches track and the array sits at the mid-code of the range (512 in RANGE 0, 768 in RANGE 1). At the falling edge the switches open and the asynchronous timer starts the comparator one settling delay later. Each decision sets the timer's step clock, which clocks the logic and is held until the next comparator clock; the logic keeps or clears the trial bit and sets the next one. The groups of 32, 16, 8, 4, 2 and 1 units take the six upper bits and the ladder unit takes the last four, one 75 mV ladder step being one LSB. A trial whose decision has not come 30 ns after the comparator clock is forced. In RANGE 1 the 32-group stays at its sampling level and DOUT reads 256 + D[8:0].

Each unit has a 3-bit map entry: 0 to 5 put it in the group of 1 to 32 units, 6 parks it with the 32-group, 7 makes it the unit under test. The chain shifts on SCAN_CLK while SCAN_EN is high, SCAN_IN entering bit 0; P unit i is bits 3i+2 to 3i and N unit i is bits 189+3i+2 to 189+3i. Bit 377 is shifted in first and appears on SCAN_OUT. Every unit line is held while SCAN_EN is high, and conversions are not valid during a scan. Reset loads a map in which units 0 to 31 form the 32-group, 32 to 47 the 16-group, and so on down to unit 62 alone in the 1-group.

In TEST, the first comparator decision is discarded: at its clock the unit under test steps toward its 0 level (about +8 LSB), and the nine real decisions follow, each one settling delay later. With the inputs shorted, a TEST conversion lands near DOUT 520, where only the ladder unit resolves, so every unit is measured against the same ruler. The MCU rotates the map so that each unit takes its turn.

## Tree

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| spice/ | the levels above: dac_array (the drawn cell), dac_side, comparator, andante_adc, and the co-simulation wrapper of the logic |
| layout/ | the Magic Tcl script that draws dac_array, its plot and its per-unit capacitance report |
| rtl/ | andante_logic in SystemVerilog; rtl/cosim/ holds its co-simulation view, which splits the 63-bit unit vectors for ngspice's 32-bit ports |
| benches/ | plain ngspice decks of the macro (harness.spice feeds it as the MCU does) and benches/blocks/ for the leaf cells; codes.tcl computes the conversion figures |
| flow/ | synthesis of the logic, its conversion to a SPICE netlist of kit cells, the coupling lumper of the drawn array's extraction, and the CPU-time report |
| signoff/ | adc.toml (the specification table, including an unchanged copy of the locked limits), the block configurations, dac_array.toml, the crossing and reference runs, and the pending list |
| tests/ | tests of the measurement scripts and the entry script, the logic testbench, planted faults and generated bench inputs |
| doc/ | the design review record, CPU times, simulator settings, crossing runs and the design failures met so far |

## Known limits

The pending list, signoff/pending, names every row that is not met and every part not yet built, with its reason; CI prints it on every run. The main ones:

- The real-number model, the assignment search, the MCU's calibration procedure, the logic's OpenROAD flow and the datasheet are not built yet.
- The macro's benches simulate the drawn array's extraction with its couplings under 1 fF between two driven lines moved to ground at both ends (383 of 2,064 fF, none of the top plate's), which costs a third less CPU time than every coupling kept and gave the same code and conversion time on the single bench (signoff/macro.toml). The block benches of signoff/sampling.toml still use the schematic array, whose top-plate estimate now follows the extraction (32 fF).
- A scan-in of the map costs about seven conversions of simulation time, over the two planned: every edge at the pins costs the whole macro about 50 time points.
- The whole sign-off is over its CPU budget of 250 minutes (doc/cpu_time.rst).
- At the crossing of ss transistors with low resistors and capacitors the timeout is 21.9 ns, under its 25 ns bound (doc/crossings.rst).

doc/cpu_time.rst gives the CPU time of the last whole sign-off run, doc/simulation_settings.rst the simulator settings and the runs that chose them, doc/crossings.rst the runs at the crossings of the ranges, and doc/failures/ the design failures met so far, each with its cause and fix.
