andante datasheet
=================

andante is a 10-bit, 1 MS/s differential SAR ADC hard macro for a SKY130 microcontroller. Each
input is sampled on the top plate of a capacitive DAC by a bootstrapped switch. Each side's
DAC holds 63 unit capacitors (cap_mim_m3_1, each with its own bottom-plate inverter on the
1.2 V reference) and one ladder unit that taps a 16-segment res_high_po ladder. A 378-bit scan
register assigns every unit to one of the six binary groups (32, 16, 8, 4, 2 and 1 units), so
that after fabrication your firmware can measure the unit weights and choose a map in which
their mismatch cancels. A static preamplifier with a double-tail latch decides, an
asynchronous timer paces the trials and forces a stalled decision after about 32 ns, and the SAR
logic is SystemVerilog on sky130_fd_sc_hd. RANGE 0 converts 10 bits over 2.4 Vpp
differential, RANGE 1 converts 9 bits over 1.2 Vpp at the same LSB of 2.34 mV (1.2 V / 512).
The electrical characteristics below come from the clean run of .ci/run on commit bb7ef8c,
with the routed logic's own output delays in every macro bench, the step clock's one-shot and
the macro benches at xtrtol 1, in which every sign-off configuration ended SIGNOFF PASS; the
comparator and the switch are not drawn yet (see `What is signed off`_).

Block diagram
-------------

::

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
 VDD/VSS --[supply_decap, about 96 pF behind 2 ohm]  [bias] --> preamp tail

The code is offset binary, 512 at zero differential input. While CLK is high both switches
track and the array sits at the mid-code of the range. The falling edge of CLK samples, and
the ten decisions follow, each one settling delay after the last. In RANGE 1 the 32-group
stays at its sampling level and DOUT reads 256 + D[8:0], from 256 to 767.

Pins
----

The pins are those of the top subcircuit andante_adc. Every digital input but CLK enters through
a sky130_fd_sc_hd buffer, and every digital pin switches at VDD levels.

.. csv-table::
   :header: "Pin", "Direction", "Domain", "Function"
   :widths: 16, 10, 18, 56

   "VDD, VSS", "supply", "power", "1.62 to 1.98 V, shared with the MCU logic"
   "VREFP, VREFN", "reference", "analog", "1.2 V and its return. Keep VREFN separate from VSS up to the pins."
   "VINP, VINN", "input", "analog", "0 to 1.2 V each, common mode 0.6 V"
   "CLK", "input", "sampling clock", "1 MHz. High tracks (250 to 300 ns), the falling edge samples, low (700 ns or more; 362.5 ns or more at DELAY 0) converts."
   "RST_N", "input", "asynchronous", "Active low. Hold it low while the supplies ramp. It loads the reset map and holds the switches off so that their boost capacitors charge."
   "RANGE", "input", "static, changed while CLK is high", "0 gives 10 bits over 2.4 Vpp, 1 gives 9 bits over 1.2 Vpp"
   "TEST", "input", "static, changed while CLK is high", "Weight measurement. It works as RANGE 1 and steps the unit coded 7."
   "DELAY[1:0] (DELAY1, DELAY0)", "input", "static, changed while CLK is high", "Settling delay: 0 about 23 ns at tt and 15 to 30 ns over the corners (default, the shortest), 1 about 4/3 of it, 2 about 5/3, 3 about twice (see CLK and reset for each code's conversion time and sample rate). Every other figure below is at DELAY 0."
   "SCAN_CLK", "input", "scan clock", "Shifts the map register on its rising edge, up to 200 MHz"
   "SCAN_EN", "input", "SCAN_CLK, falling edge", "Shift enable. While it is high every unit line is held."
   "SCAN_IN", "input", "SCAN_CLK, falling edge", "Serial map data, entering chain bit 0"
   "SCAN_OUT", "output", "SCAN_CLK, rising edge", "Chain bit 377"
   "DOUT[9:0] (DOUT9 to DOUT0)", "output", "conversion, qualified by DONE", "Conversion result"
   "DONE", "output", "conversion, asynchronous to CLK", "Rises when DOUT is valid, falls when CLK rises"

Operating range
---------------

The sign-off corners are those of the specification table: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors). The block configurations also run ss_hot and ff_cold, the timer's and the
comparator's also ss and ff against low and high resistors and capacitors, and
:doc:`crossings` records single runs at more crossings of the ranges. In every macro bench
each output of the co-simulated logic switches its routed delay after the logic's clock, the
latest arrival that OpenSTA gives on the routed layout at the kit library of the bench's
process and supply (spice/andante_logic_delays.spice, written by flow/line_delays.tcl from the
flow run, which checks it again in every sign-off); at ss and 1.62 V the last unit line
switches 7.68 ns after the step clock, at tt 3.62 ns.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Note"
   :widths: 30, 8, 8, 8, 8, 38

   "Supply VDD to VSS", "1.62", "1.8", "1.98", "V", "ss_cold, tt, ff_hot"
   "Temperature", "-40", "27", "85", "C", ""
   "Reference VREFP to VREFN", "", "1.2", "", "V", "Every corner runs at 1.2 V. No other reference level has been simulated."
   "Input, each pin", "0", "", "1.2", "V", ""
   "Input common mode", "", "0.6", "", "V", "Every bench and the model run at 0.6 V only"
   "Differential input, RANGE 0", "-1.2", "", "1.2", "V", "Codes saturate inside full scale by the gain error"
   "Differential input, RANGE 1", "-0.6", "", "0.6", "V", ""
   "Sample rate", "", "1", "1.63", "MS/s", "CLK high 250 to 300 ns, low 700 ns or more at any DELAY code; with a 250 ns track phase at most 1.63 MS/s at DELAY 0, 1.38 at DELAY 1, 1.21 at DELAY 2 and 1.05 at DELAY 3 (see CLK and reset)"

Electrical characteristics
--------------------------

Figures come from the CI run, the run of .ci/run on a clean clone of commit bb7ef8c that
started at 23:11 UTC on 2026-12-25 and ended with exit 0 after 71.3 minutes; all 30 rows of the
macro's table were met in it. Its dc and ripple benches sample at 1.63 MS/s (a 612.5 ns period,
250 ns high), every other macro bench at 1 MS/s. Its macro benches simulated the drawn array's
extraction in both sides, with the other analog blocks as schematics with estimated wire loads
and the logic co-simulated from its RTL ("extracted array" below). Its model bench ran at tt,
ss_cold and ff_hot, each time simulating the block parameters at its corner with the drawn
array's extraction and the other blocks as schematics ("model runs" below). Power at ss_cold
and ff_hot comes from the power corner run, ``signoff sim`` of the power bench at those corners
on commit aecf54d, outside CI. Min and max are the least and greatest figure over the corners,
typ is tt.

.. csv-table::
   :header: "Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Source"
   :widths: 18, 24, 10, 12, 10, 10, 16

   "Conversion time", "CLK falling edge to DONE, worst of 17", "227.8 ns (ss_cold)", "242.3 ns", "236.5 ns (ff_hot)", "700 ns max", "CI run, extracted array"
   "INL", "16 DC inputs at code centres, reset map, no trim, end-point line, 1.63 MS/s", "0.084 LSB (tt)", "0.084 LSB", "0.168 LSB (ss_cold, see below)", "2 LSB max", "CI run, extracted array"
   "INL with kit mismatch", "the same, tt, three fixed seeds", "0.084 LSB", "0.084 LSB (median of 3)", "0.084 LSB (reads the quantiser, see below)", "2 LSB max", "CI run, extracted array"
   "Gain error", "slope of the end-point line against 2.34 mV, magnitude", "1.10 % (ss_cold)", "1.51 %", "1.90 % (ff_hot)", "4 % max", "CI run, extracted array"
   "DC code error", "both ranges, scrambled map, beyond the gain allowance", "0 LSB", "0 LSB", "0 LSB", "2 LSB max", "CI run, extracted array"
   "Running code error", "125 kHz sine at 1 MS/s, beyond the gain allowance", "", "0 LSB", "", "2 LSB max, tt", "CI run, extracted array"
   "Start-up error", "first two conversions after the supplies ramp from zero", "0 LSB", "0 LSB", "0 LSB", "2 LSB max", "CI run, extracted array"
   "Supply ripple error", "30 mVpp at 5 MHz and switching logic, both ranges, against quiet codes, 1.63 MS/s", "0 LSB (ff_hot)", "0 LSB", "1 LSB (ss_cold, at the limit)", "1 LSB max", "CI run, extracted array"
   "Comparator noise", "input referred, .noise estimate on the preamplifier, latch left out", "0.173 LSB rms (ss_cold)", "0.202 LSB rms", "0.246 LSB rms (ff_hot)", "0.45 max (stretch 0.3)", "CI run, schematic"
   "Power", "1 MS/s, VDD and reference with the ladders, logic as 2,063 kit cells", "110.7 uW (ss_cold: 51.6 VDD, 59.1 reference; power corner run)", "146.4 uW (82.4 VDD with 22.0 in the logic, 64.0 reference)", "190.6 uW (ff_hot: 119.4 VDD, 71.1 reference; power corner run)", "600 uW max, tt", "CI run and power corner run, extracted array"
   "Reference recovery", "reference at the pins at every comparator clock and later sample edge of the dc bench, against its level at the first sample edge, as a code error at full scale", "0.012 LSB (tt)", "0.012 LSB", "0.017 LSB (ff_hot)", "0.25 LSB max", "CI run, extracted array"
   "Array settling", "drawn array on its own", "", "", "0.017 LSB (ss_cold)", "0.25 LSB max", "CI run, extracted layout"
   "INL after reassignment", "searched map, transitions with noise off, worst of 20 draws, either range", "0.1476 LSB (ss_cold)", "0.1517 LSB (draw 16, RANGE 0)", "0.1558 LSB (ff_hot)", "1 LSB max (stretch 0.5)", "model runs"
   "INL before reassignment", "reset map, the same", "0.1476 LSB (ss_cold)", "0.1517 LSB", "0.1558 LSB (ff_hot)", "printed beside it", "model runs"
   "SNDR, RANGE 0", "-0.5 dBFS coherent sine, 401 cycles in 4096 samples, worst of 20 draws", "59.03 dB (ff_hot)", "59.63 dB", "60.11 dB (ss_cold)", "55 dB min", "model runs"
   "SNDR, RANGE 1", "the same", "52.93 dB (ff_hot)", "53.64 dB", "54.00 dB (ss_cold)", "49 dB min", "model runs"
   "Weight estimate error", "rms over 126 units, each side's mean taken out, worst of 20 draws", "0.0216 LSB (ss_cold)", "0.0231 LSB", "0.0258 LSB (ff_hot)", "none", "model runs"
   "Model against transistors", "largest code difference on the 16 DC linearity inputs", "0 LSB", "0 LSB (all 16 codes equal)", "0 LSB", "1 LSB max, tt", "CI run, dc bench's agreement step; model against extracted array"

At ss_cold the input near the centre of code 166 takes its last decision on -0.36 LSB. With
the settings before xtrtol 1 the latch's regeneration was integrated in steps of about twice
its time constant, and that decision came out positive in the clean run of commit aecf54d
(code 163, INL 0.835 LSB), where the reference run's settings read 162 and 0.168 LSB
(:doc:`failures/75-last-decision-turned-by-the-time-step`); in the CI run, at xtrtol 1, the INL
at ss_cold is 0.168 LSB. The INL with kit mismatch reads the quantiser: each sample's offset
(its lowest code reads 34, 27 and 38 where the nominal devices read 33) moves every
transition, so an input can sit near one; in the CI run every sample's codes moved alike. The
supply ripple error of 1 LSB at ss_cold, at the limit, may be of the kind of the moved code:
with the settings before, the ripple bench at ss_cold in RANGE 0 with the reference run's
settings read the two quiet codes at all eighteen conversions (0 LSB); it has not been run with
those settings under xtrtol 1, nor in RANGE 1.

In every model run the search's keep rule kept the reset map in all 20 draws, so the INL after
reassignment equals the INL before it in every draw: with this array's spread, no searched map
was better than the reset map by more than the estimate's own uncertainty. The unit
capacitance sigma under kit mismatch was 0.095 % and 0.081 % for two seeds (dac_unit_sigma,
schematic, CI run). The model runs simulated these block parameters:

.. csv-table::
   :header: "Parameter", "ss_cold", "tt", "ff_hot"
   :widths: 40, 20, 20, 20

   "Unit capacitance to the top plate, mean", "64.097 fF", "55.793 fF", "48.231 fF"
   "Unit spread, range", "0.123 %", "0.116 %", "0.136 %"
   "Ladder unit, P and N", "64.085 fF", "55.777 fF", "48.216 fF"
   "Top-plate parasitic (P side, with switch and comparator)", "42.747 fF", "51.479 fF", "55.202 fF"
   "Comparator noise, input referred (.noise estimate)", "405.86 uV rms", "474.29 uV rms", "576.45 uV rms"
   "Unit sigma (128 units, kit mismatch, seed 1)", "0.0945 %", "0.0963 %", "0.0981 %"
   "ngspice CPU time of the block simulations", "64.8 s", "63.4 s", "67.8 s"

Interface requirements
----------------------

Input drive
   During tracking each input charges its side's array through the bootstrapped switch. In
   the model run at tt one side holds 63 units (3514.9 fF) and the ladder unit (55.8 fF) plus
   a top-plate parasitic of 51.5 fF (P side, with the switch and the comparator), 3.62 pF in
   all; the MIM corners move it from 3.14 pF (ff_hot) to 4.14 pF (ss_cold). Every
   macro bench drives each input through 100 ohm from an ideal source, and the sampling
   block's rows hold the switch's on resistance to 300 ohm, its tracking error after 250 ns to
   0.05 LSB and the held error after the sample edge to 0.25 LSB at that source impedance.
   The pin dips at the sample edge, mostly from the switch's own channel and gate charge
   (32 mV through 100 ohm in the review of the first cut, row 22 of :doc:`design_review`),
   and the switch_sample_error row bounds what of it reaches the held charge. A source
   impedance above 100 ohm has not been simulated.

Reference
   At tt and 1 MS/s the reference delivers 64.0 uW at 1.2 V in the CI run, an average
   current of 53.3 uA. The ladder_current row of the sampling block holds each of the two
   ladders to 20 to 32 uA, and the unit drivers draw the rest in pulses at every trial. The
   macro decouples VREFP to VREFN with about 48 pF of MOS capacitance (schematic estimate,
   at least 40 pF at 1 MHz by the decap_capacitance row). The benches feed each reference pin
   through 10 ohm and 2 nH. A higher reference impedance has not been simulated.

Supply
   The macro carries about 96 pF of supply decoupling damped by 2 ohm. The benches feed VDD
   and VSS each through 0.5 ohm and 1 nH, and the supply_ripple row adds 30 mVpp of 5 MHz
   ripple and a switching aggressor.

CLK and reset
   CLK must stay high for 250 to 300 ns and low for 700 ns or more, a duty of 25 to 30 % at
   1 MHz, at every DELAY code. A shorter low phase is allowed at the shorter codes: 362.5 ns at
   DELAY 0, so that with a 250 ns track phase the macro samples at 1.63 MS/s (a 612.5 ns
   period), 475 ns at DELAY 1 (1.38 MS/s), 575 ns at DELAY 2 (1.21 MS/s) and 700 ns at DELAY 3
   (1.05 MS/s). Each bound is the code's longest conversion below, at ff with high resistors and
   capacitors, with about 54 ns to spare for a forced decision (that crossing's timeout is
   35.8 ns, timer_timeout, schematic). The conversion time of each code, sample edge to DONE, in ns, from one conversion
   a cell (the convert bench in RANGE 0 at -1.0, 0 and +1.0 V for DELAY 3, 1 and 2; the dc
   bench's worst of 17 for DELAY 0): tt, ss_cold and ff_hot from the CI run, the crossings from
   ``make crossings``' convert bench (doc/crossings.rst) and, for DELAY 0, the dc bench at
   ff_rc_high and ss_cold_hv before the timer's recoding (:doc:`crossings`), all on the extracted
   array. DELAY 3 at ff with high R and C ends at 602.2 ns, within the 700 ns low phase; the
   timer's own budget with every decision at its 10 ns bound reads 717.2 ns there
   (timer_delay, budget_d3_ns, schematic), but the decisions take about 1 ns at that corner.

   .. csv-table::
      :header: "Code", "tt", "ss_cold", "ff_hot", "ss_cold_hv", "ff_hot_lv", "ss_rc_low", "ff_rc_high", "Low phase"
      :widths: 10, 10, 10, 10, 10, 10, 10, 10, 12

      "DELAY 0", "242.3", "227.8", "236.5", "258.4", "", "", "308.8", "362.5 ns"
      "DELAY 1", "318.6", "292.4", "312.4", "339.7", "286.4", "223.7", "411.0", "475 ns"
      "DELAY 2", "393.3", "368.2", "382.4", "417.8", "348.2", "281.2", "505.8", "575 ns"
      "DELAY 3", "469.7", "448.5", "459.1", "504.1", "420.2", "338.7", "602.2", "700 ns"

   In the CI run's convert bench every code converted within the function envelope at tt,
   ss_cold and ff_hot (0 LSB beyond the gain allowance at each), and at the four crossings in
   ``make crossings``. Every macro bench delays the logic's outputs by their routed arrivals (see
   Operating range). The dc and ripple benches run at 1.63 MS/s, and every other macro bench at
   1 MS/s. At DELAY 0 the longest conversion was the 308.8 ns of the dc bench at ff with high
   resistors and capacitors (1.98 V, 85 C, ``signoff sim signoff/crossings/macro.toml dc
   --corner ff_rc_high``, outside CI, extracted array, before the timer's recoding, which kept
   DELAY 0's delay within 0.5 %), 54 ns before CLK rises. The reference recovers within the shorter low phase: in the dc bench of
   the CI run the differential reference at the macro's pins departed from its level at the
   first sample edge by at most 0.017 LSB as a code error at full scale (reference_recovery,
   ff_hot, 0.25 LSB max); in the clean run of commit aecf54d that was 0.5 uV (tt) at the later
   sample edges and 0.079 mV (ff_hot) at the comparator clocks. Power is stated at 1 MS/s; at 1.63 MS/s the share that scales with the
   rate (the unit drivers, the logic and the comparator's clocked part) rises with it, and no
   power bench has run at that rate. Every macro bench tracks for 250 ns. Hold RST_N low while
   the supplies ramp. The startup bench ramps the supplies in 2 us with CLK high, releases
   RST_N at 3 us and samples at 3.4 us. Change RANGE and TEST only while CLK is high.

Scan
   The logic's constraints (flow/andante_logic.sdc) set the scan timing below; the flow bench
   times the routed logic against them at four corners (the slow and fast libraries, the ss
   library at 1.76 V and the ff library at 1.65 V) with a 5 % derate, with no negative slack
   (the flow bench in the CI run: setup +0.398 ns, hold +0.291 ns, worst of the four).

   .. csv-table::
      :header: "Item", "Requirement"
      :widths: 30, 70

      "SCAN_CLK", "period 5 ns or more (200 MHz at most), 50 % duty"
      "Shift", "on the rising edge of SCAN_CLK while SCAN_EN is high, SCAN_IN entering chain bit 0"
      "SCAN_IN, SCAN_EN", "change on the falling edge of SCAN_CLK"
      "SCAN_OUT", "chain bit 377, read at the next rising edge"
      "Length and order", "378 bits, chain bit 377 sent first and chain bit 0 last"
      "Unit lines", "held while SCAN_EN is high, the P bottom plates at VREFP and the N ones at VREFN"
      "Placement", "between conversions only. Conversions during a scan are not valid. The convert and TEST benches hold CLK high through the scan and sample 270 ns after SCAN_EN falls."

DOUT against DONE
   DOUT and DONE are set by the same edge of the logic's step clock, at the last decision.
   DOUT then holds until the last decision of the next conversion, and DONE falls when CLK
   rises. Synchronise DONE into your clock domain and read DOUT after it. Reading DOUT before
   the next falling edge of CLK is always safe. DOUT reads 0 after reset.

Calibration
-----------

Your firmware measures each unit's weight with TEST conversions, writes a weight file, runs
the assignment search and scans the map it returns. Each model run performs steps 1 to 9
exactly as written (model/calibrate.py, model/search.py, driven by model/analysis.py).

#. Pulse RST_N low, or scan in the reset map. The reset map puts units 0 to 31 of each side in
   the 32-group, 32 to 47 in the 16-group and so on down to unit 62 alone in the 1-group.
#. With CLK high, set RANGE to 1 and TEST to 1.
#. For side P and then side N, for each unit 0 to 62, build its test map from the reset map
   of both sides. Code the unit 7. If the unit is not in the 32-group (units 32 to 62), give
   spare unit 1 the unit's entry so that groups 16 to 1 stay complete. Reference unit 0 keeps
   entry 5 in every test map but its own, so it stays parked with the 32-group, which TEST
   holds at its sampling level.
#. Scan the test map in (378 bits, see `Map and scan formats`_).
#. Take one reading. Convert at 16 differential inputs from -0.9375 to +0.9375 LSB in steps of
   0.125 LSB (-2.197 to +2.197 mV in steps of 0.293 mV) about the 0.6 V common mode, in
   ascending order, and note the mean DOUT of those 16 conversions. Repeat this pass 16 times,
   256 conversions a reading. The reading is the mean of the 16 pass means, and its standard
   error is the standard deviation of the pass means (divisor 15) divided by 4.
#. After the 126 readings (32,256 conversions), set TEST to 0.
#. Form the weights of each side in LSB. Unit 0 weighs 8 with sigma 0. Every other unit weighs
   8 plus its reading less unit 0's reading, with a sigma equal to the root sum of squares of
   the two standard errors. The ladder units are not measured and stand at 8 with sigma 0.
#. Write the weight file and run ``python3 model/search.py WEIGHTS MAP --bits BITS``. It
   writes the map and its scan bits, and prints the INL of the reset map and of the best map
   found, both under the estimates, with their sigmas and the decision.
#. Scan the bits file in, first character first. RST_N reloads the reset map, so keep the
   bits and scan them in after every reset.
#. With CLK high, set RANGE for your application and convert.

A TEST conversion discards its first decision. At that clock the unit under test steps toward
its 0 level (about +8 LSB), and the nine real decisions follow, so every reading lands near
DOUT 520 where only the ladder unit resolves. One TEST conversion per side on transistors at
tt with shorted inputs read 519 and 519 (row 12 of :doc:`design_review`, ``make test-mode``,
schematic array).

Why a dither sweep
   With comparator noise near 0.1 LSB, a fixed input returns the same code every time, and
   the average of a reading is off by up to half an LSB. A sweep over a whole number of LSBs
   spreads the readings evenly over the code bins. In the model run at tt three P units planted
   0.1, 0.35 and 0.6 LSB above unit 0, read at four comparator offsets over one LSB, showed a
   worst estimate error of 0.5117 LSB with shorted inputs and 0.0279 LSB with the sweep at
   0.1 LSB noise, and 0.2812 against 0.0474 LSB at the simulated noise of 0.202 LSB rms.

Why a parked reference unit
   A baseline taken with shorted inputs and no unit stepping lands on DOUT 512, the major
   carry of RANGE 1, whose error moves with the map. Unit 0 instead steps like every other
   unit, so its reading lands near 520 too, and the differences cancel the offset, the
   top-plate gain and the code region.

Map and scan formats
--------------------

Weight file
   Plain text, one record a line, ``#`` starting a comment to the end of the line, blank
   lines ignored. ``P UNIT WEIGHT [SIGMA]`` and ``N UNIT WEIGHT [SIGMA]`` give a unit (UNIT 0
   to 62), ``ladder P WEIGHT [SIGMA]`` and ``ladder N WEIGHT [SIGMA]`` the ladder units.
   WEIGHT is the change of the differential code in LSB when that unit's bottom plate steps
   over the whole reference, nominally 8. SIGMA is its standard error in LSB, 0 where left
   out. All 126 units and both ladder lines are required, each once. A weight must be a
   positive finite number and a sigma a finite number of zero or more. The calibration writes
   ``# andante unit weights in LSB, NOTE`` and ``# side unit weight sigma``, then P 0 to 62,
   N 0 to 62 and the two ladder lines, each number with six decimals.

Map file
   ``#`` comments and one line ``P|N UNIT ENTRY`` a unit, all 126 units, each once. ENTRY 0 to 5
   puts the unit in the group of 2^ENTRY units (following code bit 4 + ENTRY), 6 parks it and
   7 makes it the unit under test. The search writes a title line, ``# Group map from WEIGHTS:
   INL x LSB under the estimates, reset map kept`` (or ``not kept``), a line naming the
   columns, then P 0 to 62 and N 0 to 62.

Scan bits file
   One ``#`` comment line, then one line of 378 characters ``0`` and ``1`` in the order
   SCAN_IN takes them. Chain bit 3u+b is bit b of P unit u's entry and chain bit 189+3u+b is
   bit b of N unit u's entry. The line starts with chain bit 377 (bit 2 of N unit 62's entry)
   and ends with chain bit 0 (bit 0 of P unit 0's entry).

A bad weight file ends the search with ``search:`` and the reason on stderr, exit status 1.

Keep rule
   The search takes as candidates every map on a descent from the reset map (the best
   pairwise swap within a side, repeated while it improves, at most 2000 swaps) and the end of
   a descent from a map sorted by weight. Maps are ranked by the larger INL of the two ranges
   under the estimates, then by the summed squared deviation, then by fewer moved units. For
   each map it computes inl_sigma, the largest standard deviation over the codes of both
   ranges that the stated sigmas give its deviations. A map's INL in truth is taken to lie
   within 2 inl_sigma of its INL under the estimates, and a found map replaces the reset map
   only if its INL plus 2 inl_sigma is below the reset map's INL less 2 inl_sigma. Otherwise
   the reset map is kept and written.

What is signed off
------------------

Only a sign-off run whose last line reads SIGNOFF PASS signs the macro off. In the CI run the
comparator, sampling, timer, dac_array and macro configurations each ended SIGNOFF PASS, with
all 30 rows of the macro's table met and the four planted faults caught. The pending list,
signoff/pending, still holds these items of the project's own:

- conversion_cost. The sign-off took 535.7 CPU-minutes of ngspice against 250 in the CI run,
  after five recorded cuts; the run took 71.3 minutes on 8 cores, over CI's 60, and its
  largest ngspice run peaked at 2,657 MB, within 4 GB. This is a cost of simulation, not a
  property of the silicon.
- scan_cost. A scan-in of the 378-bit map costs about ten conversions of simulation time at a
  5 ns bit period, over the two allowed. This too is a cost of simulation only.
- comparator_drawn and bootstrap_switch. The comparator and the bootstrapped switch are not
  drawn yet, so the locked rows on their extracted layouts (the comparator's decision time and
  the switch's tracking error) have no configuration and are not measured.

What the sign-off does not cover:

- The blocks other than the DAC array are schematics with estimated wire loads; only the
  array is drawn and extracted.
- The power bench simulates the logic's kit cells a part at a time, with the rest of the logic
  as the kit's gate-level Verilog; each net that a part drives into the rest carries the
  Liberty input capacitance of the pins it feeds there.
- Noise figures are estimates from .noise on the preamplifier, the latch left out: ngspice has
  no periodic noise analysis and its devices are silent in transient.
- The model's INL and SNDR use 20 draws of the unit sigma on the extracted weights; the
  transistor benches use three fixed mismatch seeds at tt.
- Source impedances above 100 ohm, reference impedances above 10 ohm and 2 nH, and input
  common modes other than 0.6 V have not been simulated.

Plots
-----

plot_inl.png, plot_spectrum.png and plot_corners.png are made by ``make plots`` (doc/plots.py,
whose note at each plot's foot says that it generated the plot and names its runs) from the
runs named in their captions.

.. figure:: plot_inl.png

   INL of the worst of 20 draws in each range, on the reset map and on the map that the search
   returned (the same map in every draw of this run), from the model run at tt (model).

.. figure:: plot_spectrum.png

   Spectrum of a -0.5 dBFS sine at 1 MS/s in each range, the draw of worst SNDR, from the
   model run at tt (model).

.. figure:: plot_corners.png

   Conversion time (worst of 17 in the dc bench, at 1.63 MS/s) and power at 1 MS/s at ss_cold, tt and ff_hot,
   from the dc and power benches of the clean run of commit aecf54d and the power corner run (extracted array, other
   blocks as schematics, logic as kit cells in the power bench).

.. figure:: layout_dac_array.png

   The drawn DAC array of one side with its unit drivers and ladder unit, painted by
   layout/plot.tcl from the layout that layout/dac_array.tcl draws, as committed with the
   drawn array (drawn layout; the script has not changed since).
