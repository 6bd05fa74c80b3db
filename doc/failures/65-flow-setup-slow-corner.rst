Flow's setup slack negative at the slow corner
==============================================

The first whole run of flow/flow.tcl (2026-12-24) routed with no violation but read a setup
slack of -0.060 ns at the slow corner, on the path from DEC through its input buffer and a
mux into kept[9].

Cause: the SDC bounded DEC's arrival with the fast corner's figures at both corners: DEC
settled 0.18 ns before READY (latch bench at ff_cold) and STEP rose 0.20 ns after READY
(timer_delay at ff_cold), 0.37 ns in all. At the slow corner the comparator and the timer are
slower too, and DEC leads the step clock by more.

Fix: the slow corner's session uses the least lead of ss_cold and ss_hot, 0.84 ns (latch
bench latch_dec_lead_ps 384.7 and timer_delay step_lead_ns 0.456, both at ss_hot, signoff sim
of 2026-12-24). Timed again on the same routed layout, the slow corner's setup slack reads
+0.410 ns. The flow's own repair still uses the fast corner's 0.37 ns.
