Step clock budgets missed at the RC crossing
============================================

With the SDC's figures taken from the shortest timer delays of every corner and crossing
and from the fastest decision, the routed logic read a setup slack of -3.031 ns and a
pulse-width slack of -0.313 ns at the slow corner (flow/flow.tcl, 0 routing violations,
hold +0.805 ns; the fast corner +0.414, +0.287 and +0.306 ns).

Cause: the SDC had taken ff_cold as the corner of the shortest delays. The settling delay
at DELAY 0 is shortest at ss_rc_low (ss, 1.62 V, -40 C, low R and C): 15.06 ns
(timer_delay, schematic), against 19.96 ns at ss_cold. Less the array's 10 ns of
settling, the unit lines must switch within 5.0 ns of the step, and at the slow corner,
the library of that same supply and temperature, the path from step[0] to UNIT_N[47]
takes 8.03 ns. The step clock's low phase at the slow corner was 1.3 ns, while the
fastest decision there is 0.467 ns (comparator bench, -500 LSB at ss_cold_hv; 0.751 ns at
ss_cold), which with STEP's lag and clear gives 0.65 ns at the port; the clock path to
DOUT[4] shortens it by 0.325 ns, and the flop needs 0.638 ns.

Fix, in three parts:

- Each timing session pairs a library with the corners whose process and supply it stands
  for (slow, ss at 1.62 V: ss_cold, ss_rc_low and ss_hot; slow_hv, the ss library at 1.76 V:
  ss_cold_hv; fast, ff at 1.98 V; fast_lv, the ff library at 1.65 V: ff_hot_lv), and
  flow/flow.tcl times all four.
- The line budget pairs each corner's delay with its own settling. At ss_rc_low the units
  settle within their rows 5 ns after their edge and the ladder tap within 8 ns (dac_settle
  and ladder_settle with their measuring times moved, schematic: unit_error_mv 2.03,
  group_top_error_lsb 0.058, ladder settle_error_mv 4.25 at 8 ns and 7.21 at 7 ns), so the
  unit lines get 15.1 - 5 = 10.1 ns there and the taps 15.1 - 8 = 7.1 ns; ss_cold, with
  19.93 ns and 10 ns of settling, sets the units' 9.9 ns. The SDC bounds units and taps
  separately.
- STEP now falls a stage sooner after CKC and only in the latch's set state: it is a NOR of
  the latch's PB and the predriver, so the clear's rise of PB drops it before P falls, and a
  set racing a clear gives no extra edge. A first try, a NAND of the predriver with the clear
  itself, gave an extra STEP at ss_cold_hv (one_step_per_decision 1), where the clear rose
  again before P had fallen. The low phase at the port rose from 0.632 to 0.823 ns at
  ss_cold_hv and from 0.988 to 1.275 ns at ss_hot; every row of signoff/timer.toml held at
  its seven corners and at ss_cold_hv and ff_hot_lv (timer_delay and timer_timeout,
  schematic).

With the three parts in, flow/flow.tcl (run on 2026-12-24 outside CI, build/work-main/flow)
read 0 routing violations and, at slow, slow_hv, fast and fast_lv, setup slacks of +0.511,
+0.387, +0.455 and +0.681 ns, hold slacks of +0.696, +0.697, +0.288 and +0.383 ns, and
pulse-width slacks of +0.063, +0.027, +0.396 and +0.635 ns. The pulse-width margin at the
slow corners stays thin.
