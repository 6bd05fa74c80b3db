Simulator settings
==================

Every macro bench runs with the settings of signoff/macro.toml: gear integration, xtrtol 2
and a 1 ns largest step, with KLU. They were chosen on one conversion of the
single bench at tt (0.3 V, ideal code 640), each setting run once in its own ngspice process
on the same netlist, and then checked on the dc bench against the reference run of
``make reference`` (gear, reltol 1e-4, a 0.2 ns largest step, the trtol of 1 that the
co-simulated logic forces). CPU times below were taken while other runs shared the cores,
so the iteration counts compare the settings better than the seconds do.

.. list-table::
   :header-rows: 1

   * - Settings
     - Code
     - Sample edge to DONE
     - Transient iterations
   * - trapezoidal, trtol 1 (the first cut's)
     - 641
     - 272.7 ns
     - 26,979
   * - gear
     - 641
     - not recorded
     - 25,990
   * - gear, 5 ns largest step
     - 641
     - 261.5 ns
     - 22,753
   * - trapezoidal, xtrtol 2
     - 641
     - 270.0 ns
     - 20,936
   * - trapezoidal, xtrtol 3
     - 642
     - not recorded
     - 19,595
   * - gear, xtrtol 2 (adopted)
     - 641
     - 269.1 ns
     - 20,376
   * - gear, xtrtol 2, 5 ns largest step
     - 649
     - 351.8 ns
     - not recorded
   * - gear, chgtol 1e-13
     - 641
     - 272.6 ns
     - 21,536
   * - gear, xtrtol 2, chgtol 1e-13
     - 641
     - 269.6 ns
     - 16,839
   * - gear, xtrtol 2, chgtol 1e-12
     - 641
     - 270.8 ns
     - 11,331

A largest step of 5 ns shortened the conversion by 4% on its own and, with xtrtol 2, sent
three decisions to the timeout, so the largest step stays at 1 ns. xtrtol 3 moved the code.

chgtol 1e-12 kept the single bench's code but failed on longer runs. The ripple bench's two
inputs, converted six times at tt with the ripple and the aggressor off (a scratch copy of
the deck), read:

.. list-table::
   :header-rows: 1

   * - Settings
     - Codes
   * - gear, xtrtol 2, chgtol 1e-12
     - 196, 804, 195, 803, 196, 803
   * - gear, xtrtol 2
     - 196, 804, 196, 804, 196, 804

With chgtol 1e-12 one conversion of the single bench at ff_cold (-0.7 V) also never raised
DONE, and converted to 208 with the adopted settings.

The reference run (``make reference``, 85 CPU-minutes) read 33, 97, 161, 225, 289, 353, 417,
480, 544, 608, 672, 736, 800, 864, 928 and 992 for the dc bench's sixteen inputs at tt, with
conversion times of 239.4 to 241.4 ns. The same netlist with gear, xtrtol 2 and chgtol 1e-12
gave no code for the first input and differed by one code at eight of the other fifteen, so
that setting was rejected. The adopted settings (gear, xtrtol 2, 1 ns largest step) on the same
netlist gave the same sixteen codes, with conversion times within 0.1 ns of the reference's,
in 37.5 CPU-minutes. Both runs shared the cores with other runs. The dc bench's own
``make reference`` target runs the pair again on the present tree.

After the macro gained its damped supply decap and its unit lines lost their line drivers,
``make reference`` was run again on 2026-12-24, on the schematic array (the drawn array
entered the macro's benches after it). The reference run (2,172 CPU-seconds) and the adopted
settings (875 CPU-seconds) read the same sixteen codes as before, 33 to 992, and their
conversion times, 239.3 to 241.2 ns and 239.0 to 241.1 ns, differ by at most 1.2 ns (0.5%).
A run of a deck that signoff had written, straight through ngspice with signoff's start-up file
(SPICE_USERINIT_DIR), took the same number of iterations as the run through signoff, to the
last one (single at tt, twice: 18,043 and 18,174). Without that file, which holds xtrtol 2
and the largest step, a run straight through ngspice is not comparable.

On the extracted array, ``make reference`` was run again on 2026-12-24 on commit c0233d4,
whose netlists are those of the clean run of .ci/run on ab01c0e (both sides' drawn array from
its extraction, with the lumped couplings). The reference run (2,148 CPU-seconds) and the
adopted settings (800 CPU-seconds, run after it, each alone on the machine) read the same sixteen codes,
33 to 992, and their conversion times, 239.2 to 241.2 ns and 239.1 to 241.0 ns, differ by at
most 0.3 ns (0.13%). The adopted run's codes and times were those of the clean run's dc bench
at tt, to the last digit. The sign-off side of the target exits non-zero while the dc bench's
model_agreement row has no model to read, so the target now checks that each side printed
its sixteen codes instead of stopping there.

The dc and ripple benches now run at a 612.5 ns CLK period (250 ns high, 362.5 ns low) in place
of 1 us and 1.0125 us. ``signoff sim`` of the dc bench at tt on that deck (2026-12-25, the
present tree, extracted array), once with the reference run's settings and once with the
adopted ones, read the same seventeen codes (1,869 and 664 CPU-seconds, with other runs on the
cores): 33, 97, 161, 225, 289, 353, 417, 481, 544, 608, 672, 736, 800, 864, 928 and 992 for the
sixteen linearity inputs at tt and 480 for the input on a transition, with conversion times of
239.3 to 241.4 ns and 239.2 to 241.2 ns, within 0.3 ns of each other. The reference's departure
at the comparator clocks was 0.029 mV with the reference settings and 0.031 mV with the adopted
ones.

Trapezoidal integration with xtrtol 2 was tried again on the present macro. On the single bench
at tt it took 14,836 transient iterations against 17,195 with gear, the code the same (641) and
DONE 1.2 ns earlier. On whole benches at tt it moved codes: the dc bench read INL 1.076 LSB
(0.084 with gear), with codes one away from gear's at two of the sixteen linearity inputs (354
against 353, 607 against 608), and the ripple bench in RANGE 0 read 193 to 196 and 803 to 806
where gear reads 195 and 804 every time, an error of 3 LSB against the row's 1. Gear stays.

``make reference`` runs at tt. The dc bench at ss_cold was run once with the reference settings
too (2026-12-25, aecf54d's deck): it read the sixteen codes of the clean run of .ci/run on
aecf54d but one, whose last decision, on a residue of -0.36 LSB, the adopted settings had
turned, so its INL was 0.168 LSB against the clean run's 0.835 (A last decision turned by the
time step, in doc/failures). A chgtol of 1e-15 resolved it too, at 45 to 48% more transient
iterations, and is not adopted.

xtrtol 1 in place of 2, adopted 2026-12-25. At ff_hot the macro benches with xtrtol 2 lost
conversions: ``signoff sim`` of the dc and ripple benches there (the step clock of the
timer's present schematic, the routed logic's output delays) read 5 of 120 conversions with
no DONE, two in the dc bench's nominal and first mismatch runs and one in the ripple bench at
RANGE 1. A copy of the first mismatch run with the timer's nodes saved showed the cause: at a
settling trip the solver took one 0.26 ns step to a point where the timer's CKC latch sat at
its balance (Q 0.86 V, QB 0.92 V) and the settling ramp's recharge switch half on, and it held
there with 1 ns steps, where gear damps the latch's own fast regeneration, until the next
sample edge. The same copy of the ripple run, rerun with more nodes saved, converted, so the
fault follows the time steps' history. With xtrtol 1, the trtol that the co-simulated logic
forces and that the reference run uses, the dc bench's four runs at ff_hot read all 68
conversions, their codes those of the xtrtol 2 runs wherever those converted, and every dc
row met (INL 0.134 LSB); they took 30% more transient iterations (about 494,000 a run against
350,000 to 396,000). chgtol 1e-15 with xtrtol 2 read all 88 conversions of the dc and ripple
benches at ff_hot too, at 45% more iterations, and is not adopted. These runs shared the cores
with others, so their seconds are not compared.

The clean run of .ci/run on commit a3b0d9b (2026-12-25), the first with xtrtol 1, read the dc
bench's seventeen codes at tt as the reference run above did, 33 to 992 and 480, with
conversion times of 240.3 to 242.3 ns against the reference's 239.3 to 241.4 ns on the deck
before the step clock's change; make reference itself was not rerun on this tree. In the same
run the power bench's second part failed under xtrtol 1 (failure note on the power bench's
second part at trtol 1).
