Event-driven state kept from one run to the next
================================================

The first cut of the memory bench clocked by the timer (benches/blocks/comparator_memory.sp)
stopped at ss_rc_low in its second transient with "the step or the second trial was not
found". In the first run the plates had stepped 8.03 ns after STEP; in every later run of the
same ngspice session the XSPICE flop that holds the unit line never rose, so the plates never
moved.

Cause: ngspice 45 keeps the state of the event-driven (XSPICE digital) instances from one
transient to the next within a session. ``destroy all`` clears only the vectors, and a new
``tran`` starts the analog part from its operating point but leaves the digital nodes where
the last run ended, so an edge to a level the node already holds is no event. A two-run test
deck with one d_dff clocked by a pulse, its reset on a net that is high until 2 ns, read the
flop's output rising at 6.327 ns in the first run and not at all in the second (ngspice 45
in batch, 2026-12-25).

Fix: the bench runs ``reset`` before it rewrites the plate levels for each run. In the test
deck both runs then read the rise at 6.327 ns, and the levels altered after ``reset`` held.
The project's other benches with event-driven parts (the macro benches, the co-simulation
bench and the power bench's parts) run one transient each and are not concerned.
