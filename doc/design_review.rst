Design review
=============

The plan of the macro was reviewed twice before design work, each time by
reviewers who had no part in it: the plan was reviewed by reading, with
concrete cases worked through it. The first cut was then reviewed the same
way, with two single conversions run to look at waveforms and a set of runs
that measured where a conversion's CPU time goes (rows 16 to 24). Each finding
below was fixed in the plan or in the design, or is kept open on the sign-off
pending list. The last column names the test or run that covers it; where that
part is not built yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - RANGE 1 sampled at D = 512 compares the input with +0.6 V, so zero
       reads 256 and every negative input clips.
     - serious
     - RANGE 1 samples at its own mid-code, D = 768, and DOUT reads
       256 + D[8:0].
     - convert row (RANGE 1 inputs of both signs), supply_ripple at
       adc_range 1, logic testbench cases in RANGE 1
   * - 2
     - A TEST unit taken from groups 16 to 1 leaves its group short, so codes
       496 to 511 cannot be reached and half the units read 511.
     - serious
     - The unit under test is taken from the parked 32-group in RANGE 1 and
       steps toward its 0 level, landing near DOUT 520 where only the ladder
       resolves.
     - logic testbench (TEST on each side lands at 520, a planted 1% unit
       error is recovered); one TEST conversion per side on transistors
   * - 3
     - With CLK high while the supplies ramp, the boost capacitors never
       charge and the first code is wrong by hundreds of LSB.
     - serious
     - RST_N is held low through the ramp; while it is low the switches are
       off and the boost capacitors charge.
     - startup row at every corner, CLK high through the ramp
   * - 4
     - The CPU cost: the scan toggled 126 unit lines per shift, the logic as
       transistors is large, and a 10 ps time step forced needless points.
     - serious
     - Unit lines are held while SCAN_EN is high, the power bench runs one
       period, and every bench keeps TSTEP at 1 ns or more.
     - the CPU times of every bench, recorded in :doc:`cpu_time`
   * - 5
     - Kit mismatch of one unit (about 0.09%) is below what an averaged weight
       estimate resolves, so the search could sort noise.
     - serious
     - The model draws averaged estimates for a stated MCU procedure and is
       judged mainly on the extracted array's systematic errors.
     - not built yet: the model rows, on the pending list
   * - 6
     - A 10 uA ladder leaves 38 to 41 kohm at the mid tap at ss_cold, too
       slow for the 8 LSB step of trial 7.
     - minor
     - About 25 uA per ladder.
     - ladder block bench at ss_cold, conversion_time and dc_linearity rows
   * - 7
     - With 2% gain error the codes saturate inside full scale, so a
       full-scale sine clips.
     - minor
     - The usable range is full scale less the gain error; DC inputs stay
       within 95% of full scale.
     - inputs of the dc, convert and stream benches; SNDR rows (model, not
       built yet)
   * - 8
     - The boosted gate reaches 3.18 V at 1.98 V, so no device rule based on
       the gate against the body can hold.
     - minor
     - The rule is gate-source, gate-drain and drain-source at most VDD, body
       at VSS, junctions reverse biased.
     - switch block bench, largest device voltage at ff_hot
   * - 9
     - A 50% duty clock leaves 500 ns for a conversion planned at 600 ns.
     - minor
     - CLK is high for 250 to 300 ns and low for 700 ns or more.
     - every macro bench tracks for 250 ns
   * - 10
     - Every input sat at a bin centre, so the timeout never fired.
     - minor
     - One dc input sits exactly on a code transition.
     - conversion_time row
   * - 11
     - A 1.05 us period visits only four ripple phases.
     - minor
     - The ripple bench runs at a 612.5 ns period (1.0125 us before the
       shorter low phase), 16 phases in 16 conversions either way.
     - supply_ripple row
   * - 12
     - In TEST the first decision was taken before the unit under test had
       stepped, so a negative comparator offset cleared D[8] and the reading
       stuck at 511.
     - serious
     - In TEST the first comparator decision is a dummy: the test unit steps
       at its clock, and the nine real decisions follow, each one settling
       delay later.
     - logic testbench TEST cases (one with a -0.25 LSB offset); one TEST
       conversion per side on transistors at tt with the inputs shorted
       (519 and 519) and with a -1 LSB differential input standing in for a
       negative comparator offset (518 and 518, where the fault gave 511),
       both with ``make test-mode``
   * - 13
     - Comparator noise of about 0.1 LSB cannot dither the weight
       measurement, so every TEST conversion can return one code.
     - serious
     - A small differential input swept over a whole number of LSBs in TEST,
       and a model estimate from quantised conversions.
     - not built yet: the MCU procedure and the model, on the pending list
   * - 14
     - READY clocks the logic and also ends the comparator clock, so the
       latch's reset can race the capture of the decision behind the logic's
       clock tree.
     - serious
     - DEC is held in a set-reset latch until the next decision, and READY
       rises only once DEC holds the new decision.
     - power bench, whose synthesised logic runs as transistors and whose
       code is judged by the project's own row power_codes; the flow's hold
       constraint is not built yet
   * - 15
     - The TEST baseline with shorted inputs sits on the major carry, so its
       error changes with the map.
     - serious
     - Step one fixed reference unit that stays parked in every map, and
       subtract its reading, so that every reading lands near 520.
     - not built yet: the MCU procedure and the model, on the pending list;
       the logic already steps any unit coded 7
   * - 16
     - The timer's rows were met only from an ideal 2 uA source; with the
       bias block the settling delay read 44 ns at ss_cold against 10 to
       30 ns, and the timeout would have scaled with it.
     - serious
     - The timer takes no current from the bias block: each delay is a
       poly-resistor and gate-oxide ramp with a low-Vt trip, which holds
       20.0 to 22.6 ns and a 27.9 to 30.6 ns timeout over the five corners.
     - every row of signoff/timer.toml at tt, ss_cold, ff_hot, ss_hot and
       ff_cold, its benches driven with no stand-in
   * - 17
     - READY clocked the SAR logic with a pulse about 1.0 ns wide at
       ss_cold, near the kit flop's 0.8 ns minimum clock pulse.
     - serious
     - The timer gives STEP, set by READY or FORCE and held until the next
       comparator clock: 10 to 12 ns wide, 22 to 25 ns on a forced trial.
     - step_width, forced_step_width and step_after_ready rows of
       signoff/timer.toml; one conversion at ss_cold with the synthesised
       logic as kit cells (power bench at ss_cold, code error 0 LSB, recorded
       in the datasheet's electrical characteristics)
   * - 18
     - The DAC block benches left the comparator off the top plate, so
       dac_attenuation was met there but not in the macro.
     - serious
     - Every block bench that drives TOP carries the comparator's input.
     - dac_step, switch_track and ladder_settle in signoff/sampling.toml
   * - 19
     - Codes moved with the simulator's time step.
     - minor
     - Every setting changed to cut the cost is checked on the dc bench's
       sixteen codes against a reference run (gear, reltol 1e-4, 0.2 ns
       largest step).
     - make reference, recorded in :doc:`simulation_settings`
   * - 20
     - Sign-off cost about 520 CPU-minutes, too long for CI on a 2-core
       machine.
     - serious
     - A two-level tap selector of 96 MOSFETs a side in place of 168, gear
       integration with xtrtol 2, an aggressor with one edge in 400 ns, and
       a scan clock of 200 MHz. The scan-in still costs about seven
       conversions, over the two allowed, and stays on the pending list.
     - :doc:`cpu_time`, generated from the ngspice logs of the sign-off run
   * - 21
     - The switch-stress figure left out body-source and the cascode's
       drain-to-body junction.
     - minor
     - Both are figures of the switch bench with their kit limits.
     - switch rows of signoff/sampling.toml
   * - 22
     - VINP dipped 32 mV at the sample edge, hidden by reading vd after
       the 100 ohm.
     - minor
     - vd is read at the sources. A delayed release of the boost capacitor's
       bottom left the dip unchanged (most of the charge is the switch's own
       channel and gate charge), so a row bounds the held differential
       error instead.
     - codes.tcl (inp and inn at the sources); switch_sample_error row of
       signoff/sampling.toml, at most 0.25 LSB
   * - 23
     - The conversion time was measured from TRACK_P; TRACK_P, TRACK_N and
       VBP had no wire load; the latch bench stopped at a 0.30 V input
       common mode.
     - minor
     - Time from the CLK pin's falling edge, 15 fF on each of those nets,
       latch rows at 0.25 V too.
     - conversion_time row, latch rows of signoff/comparator.toml
   * - 24
     - A new user's ``./andante convert abc`` ended in an ngspice error and
       ``convert 5`` printed 1023.
     - minor
     - The entry script refuses a VD that is not a number or lies beyond
       +-1.2 V, and prints the ideal code and the conversion time.
     - tests/andante.test

Review of the built macro
-------------------------

A third reading pass, after every row of the specification was met with the drawn array
extracted, read the timer, the step clock, the array's layout and extraction, the model,
the calibration, the search, the logic's constraints and the planted faults, and ran block
benches at one corner and one macro conversion at ss_cold. The findings below are those
fixed so far; the others of that pass (the calibration's stimulus and keep rule, the model's
timer figures, the comparator and switch layouts, the documents and the integrator's view)
are open and stand on the pending list where they are rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 25
     - The dc bench read one code per input, with input 8 on a code transition; a
       perfect converter reads 0.93 LSB on those inputs at a 1.16% gain, and the
       1.27 LSB at ss_cold came from three codes 1 LSB off the model's.
     - serious
     - Sixteen linearity inputs at each corner's code centres, at least 0.4 LSB from
       every transition of the model's transfer at that corner
       (benches/dc_inputs.spice, made by benches/model/dc_inputs.tcl); the input on a
       transition is a seventeenth conversion that counts for the conversion time only.
       The 2 LSB limit stays.
     - dc_linearity and dc_linearity_mismatch at every corner; tests/dc_inputs.test
   * - 26
     - The timer's delay follows R x Cox: at ss with low R and C the default delay is
       15.06 ns and the timeout 21.9 ns, while the SDC took ff_cold (19.96 ns) as the
       shortest.
     - serious
     - The timer is judged at ss_rc_low and ff_rc_high too. The timeout ramp runs
       through poly and a long channel in series, 25.8 to 39.1 ns over every corner and
       crossing; a fixed multiple of the settling ramp cannot meet 25 to 40 ns, since the
       delay spreads 1.97 (three attempts in the failure notes). The SDC pairs each
       timing library with its own corners' delays and settling.
     - every row of signoff/timer.toml at seven corners; flow_setup_slack and
       flow_hold_slack at four timing corners
   * - 27
     - The power bench's ngspice held about 16 GB: every kit MOSFET instance carries its
       own copy of the model bins, and the logic as kit cells has 23,912 MOSFETs.
     - serious
     - The power bench simulates the logic's kit cells in parts, each in its own run
       with the rest of the logic as the kit's gate-level Verilog in Icarus; the parts
       whose inputs hold still run for their leakage without the macro.
     - power and power_codes; peak memory of every run in doc/cpu_time.rst
   * - 28
     - The SDC's slow low phase of the step clock, 1.3 ns, was not the fastest decision:
       0.75 ns at ss_cold for -500 LSB, 0.47 ns at ss_cold_hv.
     - minor
     - The low phase is the fastest decision plus STEP's lag less its clear, at each
       corner and crossing, and STEP falls a stage sooner after CKC, only in the latch's
       set state.
     - the flow's pulse-width check at four timing corners; step rows of
       signoff/timer.toml
   * - 29
     - No row bounded the comparator's threshold shift after a full-scale trial; at
       ss_cold +0.5 LSB decided in 1.03 ns after +0.5 LSB but in 1.78 ns after -500 LSB.
     - minor
     - None in the circuit: the slower decision is READY waiting for DEC to change
       (1.51 against 0.76 ns at ss_cold), and the shift is the preamplifier relaxing
       from its saturated swing with its 1.2 ns time constant, 0.064 LSB at ss_cold
       8.75 ns after a +-500 LSB trial.
     - comparator_memory row of signoff/comparator.toml, at most 0.1 LSB, seven corners,
       the timer clocking it (row 34)

Review of the sign-off that fits the machine
--------------------------------------------

A fourth reading pass read the power bench in parts, the dc inputs, the timer and step
clock, the SDC, the comparator memory bench and the co-simulation's bridges, and ran block
runs at one corner each and macro conversions at the RC crossings and every DELAY code, four
of them with the logic's outputs delayed by 8 ns on a copy. Its findings 30 to 32 (the entry
script, the documents and plots, and the integrator's view) are left to the work on the
calibration, with findings 23 and 26.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 33
     - Every macro bench drove the unit lines and taps from ideal bridges about 0.2 ns
       after the step clock, while the routed logic takes about 8 ns at the slow
       library; at DELAY 1 (then about half of DELAY 0, 8.83 ns at ss_rc_low) the
       array could not settle, and +0.568 V read 768 for 754 at ss_cold with the
       outputs delayed by 8 ns on a copy.
     - serious
     - Each output of the co-simulated logic is delayed by OpenSTA's latest arrival on
       the routed layout at the kit library of the bench's process and supply
       (flow/line_delays.tcl writes spice/andante_logic_delays.spice; the flow bench
       writes it again and the row line_delays_current counts the lines that differ).
       No logic speed could save the old DELAY 1: 8.83 ns is shorter than the ladder's
       8 ns of settling plus any line delay. The codes were recoded so that DELAY 0,
       the default, is the shortest at every corner, and DELAY 1, 2 and 3 are about
       4/3, 5/3 and 2 times it (delay_setting rows). The SDC bounds the lines at DELAY
       0's delay less three sigma of the timer's mismatch: 8.7 ns for the units and
       6.2 ns for the taps at the slow library.
     - function row, whose convert bench runs DELAY 3, 1, 2, 0, 3 and 1, at tt,
       ss_cold and ff_hot, and at four crossings with make crossings; flow setup slack
       and line_delays_current
   * - 34
     - The comparator memory bench stepped the plates as CKC fell and clocked the next
       trial 8.75 ns later at every corner; with the real line delay the preamplifier
       recovers for less (0.137 LSB at ss_rc_low with a 5.7 ns gap).
     - serious
     - The bench clocks the comparator from the timer at DELAY 0 and steps the plates
       the corner's latest unit-line delay after STEP, so each corner's recovery is its
       own (7.2 ns at ss_rc_low, 12.0 ns at ss_cold); the comparator configuration runs
       the RC crossings too. The worst shift read 0.0117 LSB (ss_rc_low), with no
       change to the circuit (doc/failures/80 and 81); with the step clock's one-shot
       counted from READY or FORCE it read 0.0137 LSB there (clean run of commit a3b0d9b,
       schematic).
     - comparator_memory at seven corners, at most 0.1 LSB
   * - 35
     - The timer had no mismatch run: eight timers in one deck at ss_rc_low read a
       timeout of 24.78 to 27.27 ns (sigma 0.65 ns), one of 16 under 25 ns.
     - serious
     - The settling ramp's trip inverter is doubled and the timeout's is a long-channel
       pair with a strong pull-up, and the timeout is centred (27.90 ns at ss_rc_low,
       35.83 ns at ff_rc_high, nominal). A mismatch bench runs eight timers in one
       deck at two fixed seeds; the SDC takes three sigma off every delay that it uses.
       A larger settling trip was held back by the timer's power row (doc/failures/76
       and 77).
     - timeout_mismatch_low (27.58 ns, at least 25) at ss_rc_low,
       timeout_mismatch_high (36.38 ns, at most 40) at ff_rc_high, delay_mismatch and
       step_mismatch at ss_rc_low
   * - 36
     - The dc bench's seventeenth input, on the ideal transition of code 481, lies 0.35
       to 0.47 LSB from the model's transitions, so it is an ordinary conversion.
     - minor
     - Said so in the dc bench and here. No DC input forces a trial on transistors: a
       forced trial needs a last residue within about e^-(30 ns / tau) of zero, which a
       symmetric tie would give only without the P and N sides' small asymmetries. The
       forced trial is shown by the timer's timeout bench and the logic bench.
     - conversion_time (worst of 17 ordinary conversions); timer_timeout and
       logic_bench for FORCE
   * - 37
     - The worst mismatch sample's INL is a code flip near a transition, not INL.
     - minor
     - The datasheet says plainly that the figure reads the quantiser: the sample's
       offset moves every transition, so some inputs sit near one.
     - dc_linearity_mismatch; the datasheet's note below its table
   * - 38
     - The power bench simulates the synthesised logic unrouted (no clock tree, repair
       buffers or wire capacitance) and counts the MCU's pin drivers in the macro's
       share.
     - minor
     - Open. A trial of the power bench on the flow's final netlist, each net of a part
       with its extracted wire capacitance and the pin drivers on a supply node of their
       own, read 183.2 uW at tt (VDD 119.2 uW with 62.8 uW in the logic, against 21.7
       unrouted; reference 64.0 uW; pin drivers 0.013 uW), within the 600 uW limit, on a
       working copy outside the project's history. Its run took 60.8 minutes alone, the
       flow included, over CI's 60, so the sign-off keeps the unrouted bench until its
       parts run side by side. The pin drivers' share is too small to move the figure.
     - power (unrouted logic) in CI; the routed figure is from that trial only
   * - 39
     - The step clock's pulse-width slack at the ss library of 1.76 V was 0.027 ns, with
       no mismatch in the figure.
     - minor
     - A one-shot ends STEP a fixed time after READY or FORCE falls, at least 5 ns before
       the next CKC (step_before_ckc), so the low phase is the fastest decision plus at
       least 8.6 ns with three sigma of mismatch. The one-shot counts from the set, not
       from the latch, and the clear holds the latch reset from the step's end to the next
       decision, so no edge can set it (failure notes on the step clock set at the
       comparator's clock edge and on the step clock's clear). The flow run of the SDC
       with these phases read pulse-width slacks of +0.671 ns (slow) and +1.354 ns (ss
       library at 1.76 V), 0 violations and no line delay changed, outside CI.
     - flow's pulse-width check at four timing corners; step rows, step_mismatch and the
       rows of the bench with the real comparator (step_after_comparator and
       one_step_per_comparator_set) of signoff/timer.toml
