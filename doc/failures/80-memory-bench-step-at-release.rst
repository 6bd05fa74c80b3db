Memory bench stepped the array at the comparator's release
==========================================================

The comparator_memory bench (benches/blocks/comparator_memory.sp) stepped the bottom plates
as CKC fell and clocked the next trial 8.75 ns later, the shortest DELAY 1 delay of the old
coding, at every corner. That deck read 0.064 LSB at ss_cold (README, Results) and
0.002 LSB at ss_rc_low (signoff sim of that deck on 2026-12-25, schematic).

Cause: in the converter the array does not move when the comparator releases. STEP rises
after READY, the routed logic switches the unit lines up to 7.60 ns after the step clock at
its ports (the ss library at 1.62 V, spice/andante_logic_delays.spice), and the next CKC
rises one settling delay after READY falls. The preamplifier therefore recovers from a
full-scale trial for the settling delay less STEP's lag and the line delay, which is
shortest where the timer is fastest and the logic slowest: ss_rc_low, 15 ns less about
8 ns. A fixed gap follows neither. With the gap shortened by hand the old deck read
0.137 LSB at ss_rc_low with 5.7 ns and 1.43 LSB at ss_cold with 5.0 ns (design review
record, finding 34).

Fix: the bench clocks the comparator from the async_timer at DELAY 0, with the macro's wire
loads on CKC, READY, DEC, FORCE and VBP and the logic's receivers on STEP and DEC. The
plates step from STEP through the co-simulation's receiver, a flop that holds the line, and
a delay of logic_latest_unit, the latest unit line of the bench's process and supply, then
a 0.5 ns edge through 100 ohm as before. Each corner's recovery time is then its own. The
bench prints it as recovery_ns, from the midpoint of the plates' edge to the next CKC,
shortest over all of its runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling delay (ns)
     - STEP to the plates' step (ns)
     - Recovery (ns)
     - Threshold shift (LSB)
   * - tt
     - 22.32
     - 3.87
     - 18.70
     - 0.004
   * - ss_cold
     - 19.76
     - 8.02
     - 12.04
     - 0.002
   * - ff_hot
     - 22.10
     - 2.62
     - 19.71
     - 0.006
   * - ss_hot
     - 21.88
     - 8.01
     - 14.23
     - 0.002
   * - ff_cold
     - 20.42
     - 2.62
     - 18.00
     - 0.006
   * - ss_rc_low
     - 14.91
     - 8.03
     - 7.21
     - 0.012
   * - ff_rc_high
     - 29.35
     - 2.62
     - 26.96
     - 0.006

(signoff sim of the bench at each corner on 2026-12-25, schematic; the settling delay is
READY falling to the next CKC, shortest of the four cases; STEP rose 0.30 to 0.75 ns
after READY.) No shift passes 0.012 LSB against the row's 0.1 LSB, so the circuit was not
changed. The margin is in time: scratch copies of the deck at ss_rc_low with the line delay
lengthened by 1.0, 1.5 and 2.0 ns (recovery 6.21, 5.71 and 5.21 ns) read 0.049, 0.090 and
0.164 LSB, so the row holds while the preamplifier has about 5.7 ns or more.

In the copy with 1.5 ns more, one decision near the threshold took 4.92 ns, and its level
1.5 ns after READY fell beyond the run, which then stopped 6 ns after the second CKC; the
bench failed with "a bisection step's decision was not read". The runs now stop 9 ns after
it.

The timer and the wait for its first delay cost the bench 46 to 59 s of ngspice a corner
(one thread, the runs in the table), against 15.4 s for the old deck at ss_rc_low. To hold
that, each case's first run, at 0 LSB, also takes the timing that its other runs must follow
within 20 ps, and the bisection starts over +-0.25 LSB in 8 steps, the same 0.002 LSB as
10 steps over +-1 LSB; a threshold beyond that takes 9 more steps over the rest of its side,
out to 1 LSB. A scratch copy at ss_rc_low with the first bracket at +-0.005 LSB took that
path in both full-scale cases and read 0.0137 LSB, the table's 0.0117 within its step.
