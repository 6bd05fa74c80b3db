Line delays spread the macro's time points
==========================================

With each of the co-simulated logic's 146 outputs delayed by its own routed arrival
(spice/andante_logic_delays.spice), the macro benches took more CPU time. In the clean run of
.ci/run on commit 9fcc728 the ripple bench's six runs took 1,635 to 2,328 CPU-seconds each,
against about 950 in the clean run of commit aecf54d, and the sign-off ran past CI's 60
minutes.

Cause: every distinct edge time at a bridge is a breakpoint of the whole macro's transient,
and each 100 ps edge restarts the time step's growth. With the ideal bridges every line of a
trial switched at one time; with per-port delays the lines of a trial switch at up to a
hundred times spread over about 1.5 ns. Three runs of the single bench at tt (0.3 V, code 641
in each, signoff sim with the sign-off's settings, on one machine under the same load) took
19,552 transient iterations with every delay set to 1 ps, 25,540 with the per-port delays,
and 21,983 with each delay rounded up to a 0.5 ns grid, which leaves the unit lines of a
trial in two or three groups.

Fix, not yet adopted: round each arrival up to a grid in flow/line_delays.tcl, or give each
kind of line the latest arrival of its kind. Each keeps every line no earlier than OpenSTA's
arrival. It changes every macro bench's timing, so it waits for a clean run of .ci/run of its
own; the sign-off keeps the per-port delays that the clean run of commit 9fcc728 checked.
