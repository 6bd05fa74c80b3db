Sign-off over its CPU budget
============================

The whole sign-off run stays over the 250 CPU-minutes of ngspice's own time and over 45
minutes on 8 cores, after four cuts that each kept the dc bench's codes against the
reference run.

Cause: the number of conversions that the specification's acceptance check asks for, times
the cost of one conversion of the whole macro. The macro benches convert about 257 times:
dc 16 inputs at three corners and three mismatch samples (96), ripple 16 to 18 a range in two
ranges at three corners (about 108), convert a scan-in of about seven conversions' time and
six conversions at three corners (about 39), startup (about 6) and stream (8). One
conversion of the single bench at tt costs 66 CPU-seconds with the extracted array alone on
the cores (61 on the schematic array), and the dc bench at tt 875 CPU-seconds for sixteen.
At that rate the macro's conversions alone hold about 280 CPU-minutes; the power bench,
which runs the synthesised logic as 2,063 kit cells (about 20,000 MOSFETs against the
analog part's 650) for one conversion, about 40 more; the block configurations about 36.
That is about 360 CPU-minutes with no other run on the cores, and the runs of .ci/run share
the cores, which lengthened each run's CPU time by about 30% in the clean run of 2026-12-23.
The 45 minutes on 8 cores follow: 360 CPU-minutes need at least 45 minutes of 8 cores
packed without a gap, and the power bench's one run is a single thread of 40 minutes or more.

Attempts, each recorded with its run:

1. The tap selector: a two-level selector of 96 MOSFETs a side in place of a one-hot decoder
   of 168; one conversion at tt took 0.66 of the CPU time (the note on the tap selector's
   cost).
2. Simulator settings: gear with xtrtol 2 adopted, 20,376 transient iterations against
   26,979 for one conversion; a larger step, xtrtol 3 and chgtol 1e-12 moved codes against
   the reference run and were rejected (Simulator settings, and the note on a loose charge
   tolerance).
3. The supply: a damped supply decap in the macro stopped the package's ringing, which had
   held the step near 10 ps after every comparator edge; one conversion at tt went from 85 to
   65 CPU-seconds (the note on supply ringing).
4. The aggressor and the extracted array: an aggressor with one edge in 400 ns in place of
   25 edges a microsecond, and the extracted array's couplings under 1 fF between driven
   lines moved to ground (497 capacitors for 2,631), which took the conversion with the
   extracted array from 98 to 66 CPU-seconds with the same code (signoff/macro.toml).
5. The scan-in: bit periods of 20, 5 and 2.5 ns, PWL sources in place of the digital source
   and two charge tolerances; each edge at the pins costs about 50 time points of the whole
   macro whatever the clock rate, so the scan-in stays at about seven conversions in the
   TEST bench and ten in the convert bench of the clean run (scan_cost on the pending list).
6. The low phase of CLK: the dc and ripple benches run at a 612.5 ns period (250 ns high,
   362.5 ns low, 1.63 MS/s) in place of 1 us and 1.0125 us, which the datasheet now states as
   supported at DELAY 0. The ripple bench keeps its 16 ripple phases and the aggressor's edge
   phase (612.5 ns is 3 1/16 ripple periods, and steps the aggressor by 212.5 ns as 1.0125 us
   did), so each conversion and its track phase see the same disturbance as before. Scratch
   copies at tt, four dc conversions and six ripple conversions, took 63,972 and 96,668
   transient iterations against 67,477 and 102,255, 5.2% and 5.5% fewer, with the same codes.
   The cut is small because the idle time cost little: one conversion of the single bench at
   tt took 14,219 iterations from the sample edge to 300 ns after it and 900 more for the
   450 ns of idle after that, two iterations a nanosecond at the 1 ns largest step against
   about fifty during the decisions.
7. Trapezoidal integration with xtrtol 2, tried again on the present macro: 14% fewer
   iterations on one conversion, but it moved the dc bench's codes and the ripple bench's
   (Simulator settings), so gear stays.

Measured: the clean run of .ci/run on commit ab01c0e (empty HOME, started at 05:43 UTC on
2026-12-24, exit 0) took 292.6 CPU-minutes of ngspice in 123 runs and 71 minutes on 8 cores
(CPU time of the sign-off). Its macro benches converted 237 times; the dc bench at tt took
897 CPU-seconds for sixteen conversions (56 each, with up to six macro runs beside two block
runs), less than the 66 CPU-seconds of the single bench alone, so the estimate above was
high. The macro's benches hold 271.3 minutes (dc 86.9, ripple 99.8, convert 44.1, power
23.5, stream 8.4, startup 8.2), the block configurations 21.2. The gap is 43 CPU-minutes, 15%
of the run. The power bench started last, as signoff starts the macro's runs in the order of
the specification rows, and ran alone for 34 minutes at the end with 16 GB resident.
A second clean run of .ci/run, on commit 637de77 (started at 07:50 UTC on 2026-12-24, exit 0,
the same figures to the last digit), took 281.0 CPU-minutes and 74 minutes: the CPU time of
the same runs moves by about 4% with what shares the cores.

What would still close the gap was not found here: each conversion would have to cost about
46 CPU-seconds with nothing else changed, and what is left is the comparator's regeneration
and the DAC's settling at every decision, which the time step has to follow, and the
analog part's 650 MOSFETs at every time point. conversion_cost and scan_cost stay on the
pending list as unmet, with the totals of the last clean run in CPU time of the sign-off.

A clean run of .ci/run at 00:16 UTC on 2026-12-25 (exit 0), on the benches of commit e2b7e7b
less a tidy that left the power bench's parts the same byte for byte, took 297.5 CPU-minutes
in 174 runs and 43.8 minutes on 8 cores. Its wall time fell because the macro's runs took
every core with the block configurations beside them one run at a time, the power bench, now
in seven parts of about 2.6 GB, started first, and nothing ran alone at the end but the
OpenROAD flow, whose rows come last. Its CPU time fell by 68 CPU-minutes against the run of
commit 4525373 with no cut to the benches (ripple 101.8 against 136.1, dc 84.5 with a
seventeenth conversion against 99.7). Its cause was not measured: the timer's step clock
changed in between, and two earlier clean runs of the same benches (commits ab01c0e and
637de77) differed by about 4%.

The clean run of .ci/run on commit e2b7e7b (started at 02:09 UTC on 2026-12-25, exit 0), on
another machine of the same kind, read every figure the same to the last digit but took
408.6 CPU-minutes in the same 174 runs (ripple 130.0, dc 125.6, convert 54.7, power 31.6)
and 58.2 minutes on 8 cores, within 60 by less than 2 minutes. Each bench took 1.25 to 1.5
times its CPU time of the run before; the cause was not measured. The OpenROAD flow started
44 minutes into the run and ran alone for its last 4 minutes, and the planted faults' runs
took 3.6 minutes after it. The next clean run, on commit 3d6aa78
(03:15 UTC, exit 0), whose change against e2b7e7b leaves every deck and part the same byte for
byte, again read every figure the same, in 430.2 CPU-minutes (ripple 154.5, dc 121.2, convert
52.1, power 33.4) and 62.9 minutes, over CI's 60: the OpenROAD flow started 48 minutes in. At
this machine's CPU time the 174 runs need about 54 minutes of 8 cores however they are
packed, so the 60-minute bar, like the 250 CPU-minute bar, stays unmet until the CPU time is
cut; the lever left is the shorter low phase of CLK.

The clean run of .ci/run on commit aecf54d (started at 07:32 UTC on 2026-12-25, empty HOME,
exit 0), the first with the dc and ripple benches at 612.5 ns and the OpenROAD flow on four
threads, took 296.4 CPU-minutes in the same 174 runs (ripple 94.8, dc 89.5, convert 38.7, power
26.8) and 41.7 minutes on 8 cores, within CI's 60. The clean run of commit c39be9e on the same
machine had taken 338.1 CPU-minutes and 49.0 minutes. About 10 CPU-minutes of the difference
come from the shorter low phase, by the ratio that the scratch copies gave; the rest is the
spread between runs that the earlier runs show. The flow started 33 minutes into the run, took
5.8 minutes and ended with the last macro run, and the planted faults' runs took the last 2.8
minutes. Every figure that the README gives was the earlier run's, to the digits given, but
three: the dc bench's INL at ss_cold (0.835 against 0.168 LSB, one code turned by the time
step, see the note on a last decision turned by the time step), the worst mismatch sample's INL
(0.992 against 0.780 LSB) and the new reference_recovery row. The 250 CPU-minute bar stays
unmet.
