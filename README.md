# andante

andante is a 10-bit, 1 MS/s differential SAR ADC hard macro for a SKY130 microcontroller. Its capacitive DAC is built from unit capacitors that can be reassigned among the SAR trial groups after fabrication, through a scan register, so that their mismatch cancels. It offers two input ranges (10 bits over 2.4 Vpp, or 9 bits over 1.2 Vpp at the same 2.34 mV LSB) and holds its codes while the MCU's logic disturbs the shared supply.

The macro is signed off only by a clean run of .ci/run whose `signoff` lines end SIGNOFF PASS. The last such run, on commit bb7ef8c and named under Results, ended SIGNOFF PASS for every configuration: every row of the specification is met with the routed logic's own output delays in every macro bench, all four DELAY codes convert at tt, ss_cold and ff_hot, the comparator, sampling, timer and DAC-array blocks pass their own rows, and the four planted faults are caught. The clean run before it, on commit a3b0d9b, failed power_codes at tt: the input holder of the logic in Icarus waited for a first input change, and in the power bench's second part the first was the logic's reset entering the receivers' unknown band, so the rest's kit flops were never reset; the holder now also runs at time zero, and a test in tests/power.test fails with the holder before (doc/failures/86-power-part-at-trtol-one.rst). After the run of bb7ef8c the holder, written twice before, became one module, rtl/cosim/held_inputs.sv, that the co-simulation view and the power bench's rests both instantiate. Two of the project's own cost bars stay unmet on the pending list (the sign-off's 535.7 CPU-minutes of ngspice against 250 and its 71.3 minutes on 8 cores against CI's 60, and a scan-in that costs about ten conversions of simulation time), and the comparator and the bootstrapped switch are not drawn yet, so their locked limits have no configuration. Every analog block is drawn as transistors and the whole macro converts in ngspice at every corner, with the SAR logic co-simulated from its RTL. One side's DAC array is drawn in Magic, signed off extracted on its own (signoff/dac_array.toml), and its extraction stands in both sides of the macro in every macro bench and in the model's block simulations; the other blocks are schematics with estimated wire loads. A real-number SystemVerilog model around the same RTL takes its parameters from block simulations at each corner and judges the linearity after reassignment over 20 array draws; the MCU's calibration procedure and the assignment search are Python (model/). The integrator's document is the datasheet, doc/datasheet.rst.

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

The figures below were read from the run of .ci/run on a clean clone of commit bb7ef8c (empty HOME, CI=true) that started at 23:11 UTC on 2026-12-25 and ended with exit 0 after 71.3 minutes on 8 cores, over CI's 60, with nothing else running on the machine. Every configuration ended SIGNOFF PASS: all 30 rows of the macro's table were met, and the four planted faults (swapped latch inputs, the bottom-plate stack without its via2, the RANGE 1 trial order and the P side's ladder taps crossed) were each caught. Its 203 ngspice runs took 535.7 CPU-minutes, and the largest peaked at 2,657 MB (doc/cpu_time.rst). The dc and ripple benches sample at 1.63 MS/s (a 612.5 ns CLK period with a 250 ns track phase), every other macro bench at 1 MS/s. Every macro bench simulated the drawn array's extraction in both sides, with the other analog blocks as schematics with estimated wire loads and the logic co-simulated from its RTL ("extracted array" below); the block configurations simulate schematics. The model bench took its parameters from block simulations on the extracted array at each corner ("model" below). The datasheet, doc/datasheet.rst, gives the figures by corner, the interface and the calibration procedure.

| Row of the specification | Limit | Figure | Where | Source |
|---|---|---|---|---|
| power at 1.8 V and 1 MS/s, reference and ladders included, logic as kit cells | at most 600 uW | 146.4 uW (82.4 uW from VDD, of which 22.0 uW in the logic, and 64.0 uW from the reference) | tt | extracted array, logic as 2,063 kit cells in seven parts |
| power_codes (the project's own row): the power bench's conversions with the synthesised logic as kit cells | at most 2 LSB | 0 LSB (703 for ideal 700 in each of three runs, DONE after 240 ns) | tt | the same run |
| supply_ripple: 30 mVpp at 5 MHz and the aggressor, distance from quiet codes, at 1.63 MS/s | at most 1 LSB | 1 LSB at ss_cold in both ranges, met at the limit, where the reference settings read 0 LSB in RANGE 0 (see Known limits); 0 LSB at tt and ff_hot | tt, ss_cold, ff_hot, both ranges | extracted array |
| aggressor strength (the project's own rows): peak and rms supply current, VDD and VSS bounce | at least 0.3 mA, 0.043 mA, 0.99 mV, 1.03 mV | 1.30 mA, 0.056 mA, 1.87 mV, 2.05 mV | tt | extracted array, the macro held in reset while the aggressor switches |
| dc_linearity: 16 DC inputs at code centres, distance from the end-point line, at 1.63 MS/s | at most 2 LSB | 0.168 LSB (tt 0.084, ff_hot 0.134) | ss_cold | extracted array |
| dc_linearity_mismatch: the same with kit mismatch | at most 2 LSB | 0.084 LSB in each of the three samples; each sample's offset (its lowest code reads 34, 27 and 38 where the nominal devices read 33) moves every transition, so the figure reads the quantiser | tt, worst of 3 samples | extracted array |
| gain_error | at most 4% | 1.90% (tt 1.51%, ss_cold 1.10%) | ff_hot | extracted array |
| conversion_time: sample edge (CLK pin) to DONE, worst of 17 | at most 700 ns | 242.3 ns (ss_cold 227.8, ff_hot 236.5) | tt | extracted array |
| reference_recovery (the project's own row): the differential reference at the pins at every comparator clock and later sample edge of the dc bench, against its level at the first sample edge, as a code error at full scale | at most 0.25 LSB | 0.017 LSB (tt 0.012, ss_cold 0.013) | ff_hot | extracted array |
| function: DC codes in both ranges after a scrambled map, error beyond the 4% gain allowance | at most 2 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted array |
| function_typical: a 125 kHz sine sampled at 1 MS/s | at most 2 LSB | 0 LSB | tt | extracted array |
| startup: first two conversions after the supplies ramp from zero | at most 2 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted array |
| model_agreement: the dc bench's 16 linearity inputs, model codes against transistor codes | at most 1 LSB | 0 LSB (all 16 codes equal) | tt | model against the extracted array |
| comparator_noise: estimate from .noise on the preamp, latch noise left out | at most 0.45 LSB rms (stretch 0.3) | 0.246 LSB rms (tt 0.202, ss_cold 0.173) | ff_hot | schematic |
| inl_reassigned: INL after reassignment, worst of 20 draws, both ranges | at most 1 LSB (stretch 0.5) | 0.156 LSB (tt 0.152, ss_cold 0.148); the search kept the reset map in all 60 draws | ff_hot | model, parameters from block simulations on the extracted array (model bench) |
| inl_before_reassignment (stretch): INL on the reset map, printed beside it | at most 1 LSB | 0.156 LSB (tt 0.152, ss_cold 0.148) | ff_hot | model |
| sndr_range0: -0.5 dBFS coherent sine, 4,096 points, worst of 20 draws | at least 55 dB | 59.03 dB (tt 59.63, ss_cold 60.11) | ff_hot | model |
| sndr_range1: the same in RANGE 1 | at least 49 dB | 52.93 dB (tt 53.64, ss_cold 54.00) | ff_hot | model |
| weight_estimate_dither (the project's own row): error of the dithered TEST estimate, 3 planted units, 4 offsets | at most 0.1 LSB | 0.051 LSB (tt 0.047, ss_cold 0.044) | ff_hot | model |
| search_never_worse (the project's own row): draws whose searched map is worse than the reset map | 0 | 0 of 20 | tt, ss_cold, ff_hot | model |
| logic_bench and logic_reset: Icarus testbench around andante_logic with the real-number array, comparator and timer of the model, reset test | 0 failures, 0 unknown outputs | 0 failures in 86 checks, 0 unknown outputs | no corner | RTL with the model |
| flow_routing, flow_setup_slack, flow_hold_slack: stock OpenROAD flow on sky130hd, 5% derate | 0 violations, slack at least 0 ns | 0 violations; setup slack +0.398 ns (ss library at 1.76 V; slow +0.528, fast +0.460, ff library at 1.65 V +0.687), hold slack +0.291 ns (fast; slow +0.775); minimum pulse width met (+0.671 ns at slow, +1.354 at the ss library at 1.76 V) | worst of four timing corners | flow |
| array_settling (signoff/dac_array.toml) | at most 0.25 LSB | 0.017 LSB | ss_cold | extracted layout, SIGNOFF PASS with zero DRC errors and an LVS match |

The block budgets (switch, clock, DAC and ladder settling, preamp, latch, bias, timer, unit mismatch) have their own rows in signoff/sampling.toml, signoff/comparator.toml and signoff/timer.toml, met at tt, ss_cold, ff_hot, ss_hot and ff_cold, and the timer's at ss_rc_low and ff_rc_high too (the process corners against low and high resistors and capacitors); doc/crossings.rst gives the runs at more crossings. Among them, the comparator's threshold moves by at most 0.014 LSB after a full-scale decision when the plates step at the corner's latest line delay after the step clock (comparator_memory, ss_rc_low, schematic), and the timeout reads 27.2 to 36.4 ns over the timer's seven corners (31.6 ns at tt), with mean less three sigma 27.42 ns and mean plus three sigma 36.27 ns under mismatch (schematic). The unit capacitance sigma from kit mismatch is 0.095% and 0.081% for two seeds (128 units, dac_unit_sigma, schematic, in the run named above). The drawn array's units have a mean capacitance to the top plate of 56.56 fF, their ratios to the mean run from 0.99938 to 1.00057, and the largest systematic spread, edge against centre, is -0.034% (``make unit-caps`` on the layout of commit ab01c0e, extracted layout).

Outside CI, the power bench on commit aecf54d read 110.7 uW at ss_cold and 190.6 uW at ff_hot, as on commit e2b7e7b before it (``signoff sim signoff/adc.toml power``, extracted array, logic as kit cells), each conversion's code right.

## Getting started

The project needs the EDA tools of this machine image (xschem, ngspice 45 with its Icarus co-simulation, Icarus Verilog, Verilator, Yosys with read_slang, the OpenROAD flow, Magic, netgen and KLayout), GNU time, which measures the power bench's memory and which `./andante setup` installs, and `signoff`, the project's sign-off command, which judges every configuration in signoff/. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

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
| `make dc-inputs` | the dc bench's inputs at each corner's code centres, from the model's transfer with its own block simulations at tt, ss_cold and ff_hot |
| `make crossings` | every block bench and the single bench at the crossings of the supply, temperature and passive ranges |
| `make layout` | the DAC array's layout, painted by layout/dac_array.tcl into build/layout/ |
| `make cpu-time RUN="..."` | doc/cpu_time.rst from the ngspice logs of the last `make signoff`, RUN naming that run |
| `make extraction` | the drawn array's extraction as the macro's benches simulate it (flow/lump_couplings.tcl) |
| `make model` | the real-number model, built by Verilator around the RTL (build/model/obj/Vmodel_bench) |
| `make model-bench CORNER=tt` | the model bench at one corner: block simulations, the MCU's calibration, the search and 20 array draws, about 3 minutes |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd and its timing at the slow and fast corners, on four threads, in build/flow, about 6 minutes |
| `make plots MODEL=... MODEL_NOTE="..." SIGNOFF_RUN=... POWER=... CORNERS_NOTE="..."` | the datasheet's plots (doc/plots.py) from named runs; installs matplotlib if it is missing |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the MCU logic |
| VREFP, VREFN | reference | 1.2 V and its return, separate from VSS up to the pins |
| VINP, VINN | analog input | 0 to 1.2 V each, common mode 0.6 V |
| CLK | input | 1 MHz; high tracks for 250 to 300 ns, the falling edge samples, the low phase of 700 ns or more converts (362.5 ns or more at DELAY 0, up to 1.63 MS/s) |
| RST_N | input | asynchronous reset; hold it low while the supplies ramp. It loads the reset map and holds the switches off so that their boost capacitors charge |
| RANGE | input | 0: 10 bits over 2.4 Vpp; 1: 9 bits over 1.2 Vpp, reading 256 to 767 |
| DELAY[1:0] | input | settling delay: 0 is the default and the shortest (about 23 ns at tt, 15 to 30 ns over the corners), 1 is about 4/3 of it, 2 about 5/3 and 3 about twice |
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
| model/ | the real-number model (andante_side, andante_comparator, andante_timer and andante_model around andante_logic, and model_bench, which runs job files), the MCU's calibration procedure (calibrate.py), the assignment search (search.py) and the analysis of the 20 draws (analysis.py) |
| benches/ | plain ngspice decks of the macro (harness.spice feeds it as the MCU does) and benches/blocks/ for the leaf cells; codes.tcl computes the conversion figures and reference.tcl the reference's recovery; dc_inputs.spice holds the dc bench's inputs at each corner, generated by benches/model/dc_inputs.tcl (``make dc-inputs``); benches/model/ holds the model bench (run.tcl), its block simulations (blocks.tcl) and the model's agreement with the dc bench (agree.tcl); benches/power/ holds the power bench, which runs the logic's kit cells in parts (flow/logic_parts.tcl cuts them) |
| flow/ | synthesis of the logic, its cut into parts of kit cells for the power bench (logic_parts.tcl), the OpenROAD flow script with its settings and SDC, the coupling lumper of the drawn array's extraction, and the CPU-time report |
| signoff/ | adc.toml (the specification table, including an unchanged copy of the locked limits), the block configurations, dac_array.toml, the crossing and reference runs, and the pending list |
| tests/ | tests of the measurement scripts and the entry script, the logic testbench, planted faults and generated bench inputs |
| doc/ | the datasheet with its plots and their generator (plots.py), the design review record, CPU times, simulator settings, crossing runs and the design failures met so far |

## Known limits

The pending list, signoff/pending, names every row that is not met and every part not yet built, with its reason; CI prints it on every run. The main ones:

- The array's units spread so little (0.095% unit sigma from kit mismatch, 0.12% range on the drawn array) that in every one of the 60 model draws at three corners the search's keep rule left the reset map in place: a searched map's INL was not better than the reset map's by more than the estimate's own uncertainty. The INL after reassignment therefore equals the INL before it; the search's own tests (tests/search.test) show it finding a known best map on a wider spread.
- The macro's benches simulate the drawn array's extraction with its couplings under 1 fF between two driven lines moved to ground at both ends (383 of 2,064 fF, none of the top plate's), which costs a third less CPU time than every coupling kept and gave the same code and conversion time on the single bench (signoff/macro.toml). The block benches of signoff/sampling.toml still use the schematic array, whose top-plate estimate now follows the extraction (32 fF).
- A scan-in of the map costs about seven conversions of simulation time in the TEST bench and ten in the convert bench of the clean run, over the two planned: every edge at the pins costs the whole macro about 50 time points.
- The whole sign-off took 535.7 CPU-minutes of ngspice in 203 runs in the run named under Results, over its budget of 250 (doc/cpu_time.rst; doc/failures/61-sign-off-cpu-budget.rst records the cuts tried), and .ci/run took 71.3 minutes on 8 cores, over its 60. Since the clean run of commit aecf54d (296.4 CPU-minutes, 41.7 minutes) every macro bench delays the logic's outputs by the routed logic's own delays and runs with xtrtol 1 (doc/failures/82 and 85), and the power bench's seven parts run one after another, about 33 CPU-minutes. The CPU time of the same benches has moved by up to 45% between clean runs on machines of this kind (297.5 to 430.2 CPU-minutes on 2026-12-25 before the cut); the cause of the spread was not measured.
- The power bench runs the synthesised logic as kit cells a part at a time, each part in its own ngspice run on its own supply, with the rest of the logic as the kit's gate-level Verilog in Icarus (benches/power/run.tcl). Three parts whose cells move run while the macro converts, and their codes are checked; four quiet parts (the map register and what decodes it alone, whose inputs hold still) run for their leakage without the macro. Each run peaks near 2.6 GB. The energy of the gate-level part's own edges is not simulated: each net that a simulated part drives into it carries the input capacitance of the pins it feeds, so every edge is counted once, in the part that drives it.
- At ss_cold the settings before xtrtol 1 integrated the latch's regeneration in steps of about twice its time constant, so a last decision on a residue of about a third of an LSB could go either way with the step history: one dc code at ss_cold read 163 where the reference run's settings read 162, which took the INL from 0.168 to 0.835 LSB (doc/failures/75-last-decision-turned-by-the-time-step.rst). With xtrtol 1 the run named under Results read 0.168 LSB there. The supply_ripple row's 1 LSB at ss_cold, met at the limit, may be of the same kind: with the settings before, the ripple bench at ss_cold in RANGE 0 with the reference settings read the same two codes at all eighteen conversions (0 LSB); it has not been rerun under xtrtol 1 with the reference settings, nor in RANGE 1.
- Three timer benches drive the timer from a comparator stand-in, not the comparator: timer_delay and timer_mismatch answer each trial about 3 ns after CKC through kit delay cells, and timer_timeout holds READY low as a comparator that never decides; each loads CKC with two inv_4 in place of the latch's clock input. The timer_comparator bench clocks the real comparator on its bias at DELAY 0, and every macro bench runs the timer with the real comparator.
- The conversion that the power bench measures sits on the transition of codes 700 and 701 and reads 703 for ideal 700 in every run, the macro's 1.5% gain at tt, with DONE after about 240 ns.
- The step clock's pulse-width slack, 0.027 ns at the ss library of 1.76 V before the one-shot (doc/failures/72-step-clock-at-the-rc-crossing.rst), reads +0.671 ns at the slow corner and +1.354 ns there in the run named under Results (flow).

doc/cpu_time.rst gives the CPU time of the last whole sign-off run, doc/simulation_settings.rst the simulator settings and the runs that chose them, doc/crossings.rst the runs at the crossings of the ranges, and doc/failures/ the design failures met so far, each with its cause and fix.
