Step clock set at the comparator's clock edge
=============================================

The clean run of .ci/run on commit 9fcc728 (started 13:35 UTC on 2026-12-25, exit 2 after
71.6 minutes) failed three rows at ff_hot, all met in the clean run of commit aecf54d:

- dc_linearity: 32.87 LSB. Two of the seventeen codes were wrong by a large trial: 255 where
  the model reads 288, and 960 where it reads 930.
- supply_ripple, RANGE 0: the conversion sampled at 2.238 us raised no DONE.
- startup: the conversion sampled at 3.401 us raised no DONE.

Every other row at ff_hot, and every row at tt and ss_cold, was met, and the convert bench
read every DELAY code within the function envelope at all three corners. Single conversions
of the two wrong dc inputs at ff_hot read 288 and 930, right.

A copy of the dc bench at ff_hot, run to its fifth conversion with the timer's nets saved and
with every output delay of the co-simulated logic set to 1 ps (signoff sim, adopted settings,
extracted array), read 143 for 159 in its third conversion. In its sixth trial STEP rose
with CKC, at 142.31 ns after the sample edge, while READY and FORCE were low; READY rose
0.86 ns later, with STEP already high, so the logic took the previous trial's decision and
the comparator's own was lost. In the trial before, STEP had risen 0.31 ns after READY and
been ended by the one-shot 3.6 ns later, as designed. The same deck with the routed output
delays read that conversion right but read 255 for 288 in its fifth, as CI did, with STEP
rising with CKC in the second trial, 0.82 ns before READY: the fault comes and goes with the
time step's history, as a race does.

A third copy, with the timer's latch nodes saved as well, read two such trials in its first
five conversions. In each, the latch's set input SETB (READY or FORCE) stayed high, FORCE's
internal copy FORCE_I and the clear CLRB stayed at their levels, and the latch's node P rose
from 0 to 1.6 V within one 180 ps time step as CKC rose: the latch flipped with no set.
The same copy with the reference run's settings (reltol 1e-4, 0.2 ns largest step) read the
first four conversions right, and in all 44 of its trials, the two that had failed among
them, STEP rose 0.2 to 0.3 ns after READY (its fifth conversion was cut off by the copy's
shorter run). So the flip comes at least in part from the adopted settings' time step across
the latch at the CKC edge; a latch whose state a 180 ps step can turn has too little margin
for the sign-off's settings either way.

Cause: the step clock of commit 5647b99, which a one-shot ends a fixed time after it rises
instead of holding it to the next CKC. Its set-clear latch, left holding its clear state
with neither input active between the one-shot's end and the next decision, can flip at the
comparator's clock edge; the old step clock held its latch in one state from READY to the next
CKC. The line delays are not the cause: the fault
occurs with them at 1 ps. The timer's own benches did not show it: their comparator stand-in
raises READY about 3 ns after CKC through kit delay cells, while the comparator at ff_hot
answers a large residue in under 1 ns, and their runs do not repeat the macro's trials.

Fix: the one-shot now counts from the set, not from the latch. Its chain of four inverters
(three long-channel edges) takes SETB, READY or FORCE inverted, and the clear is SETB and
the chain's output: on whenever READY and FORCE have been low for the one-shot's delay. So
from the step's end, through the settling delay and the comparator's clock edge, to the next
decision, the latch is driven reset and has one state; it holds only its set state, in the
one-shot after READY or FORCE falls, where a turn would end STEP early but could not raise it.
Three cuts before it failed (failure note on the step clock's clear, three cuts that failed).
The timer's benches at all seven corners met every row with it, and a new bench drives it
from the real comparator on its bias (timer_comparator) over more than 30 trials of large,
small and tied inputs: no STEP without a set at any corner. The same copy of the dc bench at
ff_hot read all 44 trials with STEP after READY or FORCE.
