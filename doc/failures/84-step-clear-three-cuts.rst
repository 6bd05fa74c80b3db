The step clock's clear: three cuts that failed
==============================================

The step clock's latch had to be driven reset between steps instead of left holding
(failure note on the step clock set at the comparator's clock edge). Three cuts failed before
the one that stands. All were run outside CI with signoff sim on the timer's configuration
and on a copy of the dc bench at ff_hot that saves the timer's nodes, 2.95 us, five
conversions and 44 trials.

First cut, a clear taken from the latch itself. The one-shot's NOR of the chain and STEP
became a NAND of the chain and the latch's set node P, so that the clear was on whenever P
was low. The copy of the dc bench read its 44 trials with STEP after the set. The bench with
the real comparator (timer_comparator) at ff_hot, run with gear and a 1 ns largest step,
read STEP up to 1.56 ns before READY: P, the NAND, the clear and the latch's other node make
a loop of their own, so the reset state and a set state both hold with no input active, and
the solver moved the latch from one to the other within one 0.4 ns step, as the settling trip
switched. The cut had only moved the fault.

Second cut, a one-shot counted from CKC falling. The chain took CKC, and the clear was on
unless CKC had fallen within the one-shot's delay. The chain's long-channel stages do not pass
CKC's high phase, under 1 ns when the comparator decides fast: at tt with the reference
settings (gear, reltol 1e-4, 0.2 ns largest step) the chain's output never moved, the clear
came as soon as READY fell, and STEP lasted about 0.5 ns.

Third cut, the first one-shot with the CKC latch's Q added to the clear, so that the latch was
driven reset from the settling trip to the decision. The copy of the dc bench read its 44
trials right. The bench with the real comparator at ff_hot, run at the macro benches' settings
(gear, trtol 2 as the co-simulated logic sets it there, 1 ns largest step), read STEP 0.87 ns
before FORCE: in a tied trial the CKC latch, holding Q high, fell within one step as the
timeout tripped, took the clear with it, and the step latch turned in the same step. The
hold between the one-shot's end and the settling trip was left as well.

The cut that stands counts the one-shot from the set, SETB, whose low phase the chain's
first fast stages follow, so the clear depends on no latch. Its long channels were lengthened
twice (1.8 to 2.4 um, then to 2.55 um, and 2.75 um for the last pull-up) to bring the
shortest STEP at ff_cold back to 2.92 ns, as it was; the first length left it at 1.83 ns, the
second at 2.70 ns.

The same bench with gear, trtol 2 and a 1 ns largest step, the macro benches' settings then,
failed with the first one-shot as well: the timer stopped after one trial at ff_hot and at
ff_cold, and with the cut that stands it ran 23 trials at ff_cold before it stopped. With the
block benches' own settings (0.1 ns largest step) and with the reference settings every trial
ran, so the bench runs at the block settings. The copy of the dc bench at ff_hot with the
third cut, the macro settings and ngspice's chgtol at 1e-16 read the same 44 trials right in
twice the time (530 s against 266 s). The macro benches then lost whole conversions at ff_hot
to the CKC latch held at its balance, and now run with trtol 1 (failure note on the CKC latch
held at its balance).
