CPU-time report stopped on a planted fault's report
===================================================

flow/cpu_times.tcl failed on the clean run of .ci/run on commit ab01c0e (2026-12-24) with
"comparator/faults/swapped_latch_inputs/run.log has no rusage report", so that run's CPU times
could not be written.

Cause: the report took every run.log under a configuration's folder as an ngspice log. Under
faults/<fault>/ the sign-off command keeps its own report of the planted fault's run in a file
of that name, beside the fault's own sign-off run in faults/<fault>/run/. That report holds the
fault's verdict, not ngspice's rusage. The report's tests had no planted fault in their tree.

Fix: an ngspice log is taken only at spec/<bench>/<corner>/run.log, in the configuration's
own run or in a fault's run (counted as "fault <fault>: <bench>"); the fault's own report is
left out, and a run.log anywhere else stops the report with an error. Two tests cover it: a
tree with a fault's report and a fault's ngspice run, and a log in an unknown place. The
clean run's page then read 292.6 CPU-minutes in 123 runs, 0.4 of them the comparator fault's.
