Step count fooled by the delay bench's own edges
================================================

With the step clock ended by a one-shot, one_step_per_decision read 1 at ss_cold and at
ff_rc_high (timer_delay on scratch copies of the schematic, signoff sim), where every STEP
followed its READY.

Cause: two edges of the bench, not of the timer. At ss_cold a READY rose 0.6 ns before the
run ended at 520 ns, and its STEP came after the end. At ff_rc_high the bench's DONE, a fixed
edge at 300 ns, dropped CKC of the DELAY 3 timer as its READY rose (READY crossed half the
supply at 300.48 ns): a runt READY that set no STEP. The logic's DONE never cuts a trial, since it rises on a step.
Moving the delays moved these edges onto a trial; the old schematic passed by where its
trials fell.

Fix: in benches/blocks/timer_delay.sp and timer_mismatch.sp each timer's DONE is a kit flop
clocked by its own STEP, so it rises on the first step after the bench asks for it and
tracking clears it, and the STEP and READY edges of each timer are counted up to its last
STEP fall. done_stops counts CKC edges from 1 ns after each timer's own DONE. The rows read
0 at the seven corners of the timer and at ss_cold_hv and ff_hot_lv (timer_delay, schematic,
signoff sim).
