Runs at the crossings of the ranges
===================================

``make crossings`` runs every bench of signoff/sampling.toml, signoff/comparator.toml and
signoff/timer.toml at four crossings of the specification's ranges that the sign-off corners
leave out, and the macro's single bench at six. The corners are in
signoff/crossings/corners.toml:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

ss_hot and ff_cold are also corners of the block configurations, so CI runs every block row
there. The figures below were read from the log of one ``make crossings`` run on the tree
of 2026-12-23, on the schematic.

Blocks
------

Every row of the three block configurations was met at the four crossings, with these
exceptions:

- timeout: 21.9 ns at ss_rc_low, against 25 to 40 ns, in the run above. The timeout ramp
  now runs through a long channel in series with its poly, so that the two spreads offset
  each other, and ss_rc_low and ff_rc_high are corners of the timer's own configuration.
  On 2026-12-24 the timeout read 25.78 ns at ss_rc_low, 39.06 ns at ff_rc_high, and 31.13
  and 31.97 ns at ss_cold_hv and ff_hot_lv (timer_timeout, schematic, signoff sim); every
  row of signoff/timer.toml was met at its seven corners.
- switch_stress_transient, a stretch row that is also missed at the sign-off corners:
  1.048 VDD at ff_rc_high for the short overshoots at the switch's edges.
- timer_power and timeout_typical hold at tt only; at ff_rc_high they read 29.3 uW and
  39.5 ns, which no row bounds there.

The tightest met figures were the settling delay (29.7 ns at ff_rc_high, against 30), the
first delay and the re-arm after DONE (29.8 ns), DELAY 1's ratio (0.586 at ss_rc_low,
against 0.6), the preamplifier's gain (6.05 at ss_rc_low, against 6) and the ladder's mid-tap
resistance (14.2 kohm at ff_rc_high, against 15).

Macro
-----

The single bench converted 0.3 V, -0.7 V and 1.18 V (within 2% of full scale) at each of
the six crossings. These runs were made with chgtol 1e-12, a setting that was then
rejected (see the note on the loose charge tolerance): at ff_cold, -0.7 V, that run never
raised DONE. The same netlist run again with the adopted settings converted it to 208, in
215.2 ns. Each code lies within the 4% gain allowance of its ideal code. At 1.18 V three
crossings read the top code, 1023: the DAC's attenuation widens the codes by 1 to 2%, so
the last 1% of full scale clips.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 0.3 V (ideal 640)
     - -0.7 V (ideal 213)
     - 1.18 V (ideal 1015)
     - Sample edge to DONE
   * - ss_cold_hv
     - 640
     - 210
     - 1021
     - 233 to 258 ns
   * - ff_hot_lv
     - 642
     - 207
     - 1023
     - 216 to 216 ns
   * - ss_hot
     - 641
     - 210
     - 1021
     - 242 to 244 ns
   * - ff_cold
     - 641
     - no DONE; 208 with the adopted settings
     - 1023
     - 214 to 215 ns
   * - ss_rc_low
     - 640
     - 209
     - 1023
     - 172 to 174 ns
   * - ff_rc_high
     - 641
     - 209
     - 1022
     - 303 to 306 ns


The dc bench, at its 612.5 ns CLK period (362.5 ns low), ran at the two crossings whose
conversions are the slowest, ff_rc_high and ss_cold_hv, on 2026-12-25 (``signoff sim
signoff/crossings/macro.toml dc --corner ff_rc_high,ss_cold_hv``, extracted array, adopted
settings). Every one of the seventeen conversions raised DONE before CLK rose, and every code
lies within the 4% gain allowance of its ideal code. Both crossings run at 1.98 V, so the deck
takes ff_hot's inputs, which sit 0.4 LSB from ff_hot's transitions but not from these
crossings' own, and the INL reads the quantiser as much as the transfer.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sample edge to DONE
     - INL
     - Gain error
     - Reference departure at the comparator clocks
   * - ff_rc_high
     - 306.2 to 308.8 ns
     - 0.530 LSB
     - 1.48 %
     - 0.081 mV (0.035 LSB at full scale)
   * - ss_cold_hv
     - 256.4 to 258.4 ns
     - 0.394 LSB
     - 1.27 %
     - 0.028 mV (0.012 LSB at full scale)

The convert bench's six conversions, at DELAY 3, 1 and 2 in RANGE 0 and DELAY 0, 3 and 1 in
RANGE 1 after a scrambled map, ran at four crossings on 2026-12-25 (``signoff sim
signoff/crossings/macro.toml convert``, as ``make crossings`` runs it, extracted array,
adopted settings), with the timer of commit 5647b99 and the logic's routed output delays of
the flow run before the SDC of commit 05936e4 (the last unit line 7.60 ns after the step
clock at ss and 1.62 V, against 7.68 ns in the delays written with that SDC). Every code was
within the function envelope (error 0 LSB beyond the gain allowance at each crossing), and
every conversion raised DONE within CLK's 750 ns low phase. Sample edge to DONE, in ns:

.. list-table::
   :header-rows: 1

   * - Crossing
     - DELAY 3, -1.0 V
     - DELAY 1, 0 V
     - DELAY 2, +1.0 V
     - DELAY 0, RANGE 1, -0.5 V
     - DELAY 3, RANGE 1, 0 V
     - DELAY 1, RANGE 1, +0.5 V
   * - ss_cold_hv
     - 504.1
     - 339.7
     - 417.8
     - 230.5
     - 448.8
     - 308.7
   * - ff_hot_lv
     - 420.2
     - 286.4
     - 348.2
     - 195.5
     - 375.7
     - 261.1
   * - ss_rc_low
     - 338.7
     - 223.7
     - 281.2
     - 161.3
     - 302.5
     - 205.4
   * - ff_rc_high
     - 602.2
     - 411.0
     - 505.8
     - 278.7
     - 540.6
     - 372.9
