CPU time of the sign-off
========================

flow/cpu_times.tcl writes this page from the ngspice logs of a whole sign-off run
(``make signoff``, then ``tclsh flow/cpu_times.tcl``): every run's own analysis and
netlist-loading times from the rusage report at the end of each deck, summed by
configuration and bench against the 250-minute budget. It fails on a run without that
report.

No whole run has been summed yet. The figures below were read from the logs of the runs
that had finished at 23:45 in the run of .ci/run on a clean clone that started at 22:48 on
2026-12-23, on the schematic. Up to 15 ngspice runs shared the 8 cores at its start, which
lengthens each run's CPU time.

.. list-table::
   :header-rows: 1

   * - Configuration or bench
     - Runs finished
     - CPU-minutes
   * - adc: convert (scan-in and six conversions)
     - 3
     - 112.7
   * - adc: dc (16 conversions)
     - 4 of 6
     - 153.5
   * - adc: startup
     - 3
     - 28.8
   * - adc: stream
     - 1
     - 21.7
   * - sampling
     - 42
     - 38.5
   * - comparator
     - 40
     - 5.3
   * - timer
     - 11
     - 20.9
   * - dac_array
     - 3
     - 8.1

Those runs alone hold 390 CPU-minutes, over the budget, before the six ripple runs, the power
run and two dc mismatch samples. The budget is not met, and conversion_cost stands on the
pending list.
