A last decision turned by the time step
=======================================

In the clean run of .ci/run on commit aecf54d the dc bench at ss_cold read an INL of 0.835 LSB,
against 0.168 LSB in earlier clean runs. One of its sixteen codes had moved: the input near the
centre of code 166, 0.41 LSB from the nearest transition of the model's transfer, read 163,
where the same deck at the old 1 us CLK period reads 162.

Scratch copies of both decks at ss_cold, run to their third conversion with the comparator,
the switches and the timing nets saved, showed that the shorter low phase changed nothing the
conversion depends on. At the third sample edge the top plates, the boost capacitors, the
ladder taps and the reference agreed to 2 uV, and before each of the ten decisions the
top-plate residue agreed to 0.01 LSB. At the last comparator clock the latch's inputs stood at
-5.4 mV (-0.36 LSB at the top plates) in both, yet in one run the latch resolved negative and
in the other positive. The outcome of the shorter deck changed again when only its list of
saved vectors changed, with the same residues.

Cause: the simulator, not the circuit. With the adopted settings (gear, xtrtol 2, the default
chgtol of 1e-14) the time step grew to 70 to 100 ps while the latch's second stage regenerated,
about twice its time constant: the latch's charges are a few femtocoulombs, so the truncation
test on them is set by chgtol rather than by reltol. The integration error there can outweigh a residue of a third of an
LSB at ss_cold, so a last decision on such a residue goes the way the step history takes it.
With the reference run's settings (reltol 1e-4, a 0.2 ns largest step) both decks took steps
of 5 to 10 ps through the regeneration, resolved negative and read 162. A chgtol of 1e-15 with
the other settings adopted also resolved negative, but took 48% more transient iterations on
that deck and 45% more on one conversion of the single bench at ss_cold.

Fix: none adopted yet. A tighter setting for every macro bench costs about half as much CPU
again, which the sign-off's budget does not hold, and would have to pass the reference run on
every bench. Until then a code whose last decision sits within about 0.4 LSB of its threshold
at ss_cold can move by one between runs with different step histories, and the transistor INL
figures at ss_cold carry that uncertainty. Here it made the figure larger: the whole dc bench
at ss_cold with the reference run's settings (``signoff sim`` on aecf54d's deck, 2,693
CPU-seconds) read the CI run's sixteen codes but that one, 162, and an INL of 0.168 LSB. The
supply_ripple row at ss_cold, met at its limit of 1 LSB in both ranges, rests on last decisions
of the same kind: the ripple bench at ss_cold in RANGE 0 with the reference run's settings
(3,074 CPU-seconds) read 197 and 803 at every one of its eighteen conversions, where the CI run
read 196 once and 804 once among them, so its 1 LSB there is the time step's too and the
reference settings give 0 LSB. RANGE 1 has not been run with the reference settings.
