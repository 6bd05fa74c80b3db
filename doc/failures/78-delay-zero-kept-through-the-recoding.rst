DELAY 0 moved by the recoding's gates
=====================================

The DELAY setting was recoded so that DELAY 0, the default, is the shortest code and DELAY
1, 2 and 3 about 4/3, 5/3 and 2 times it: DELAY 0's ramp is Cs0 and Cs1, DELAY0 adds one unit
of a third and DELAY1 two, each behind a transmission gate. DELAY 0 was to keep its delay
within about 2% at every corner of the timer (15.10 ns at ss_rc_low to 29.70 ns at
ff_rc_high, timer_delay, schematic, signoff sim), the figures that the logic's constraints
and the settling budgets were drawn from.

Cause: DELAY 0's delay held two gate effects. Cs1 sat behind the gate that DELAY0 opened,
which at ss and -40 C passes its charge late near the trip, so that Cs1 counts for less at
ss_rc_low; and DELAY1's gate, off at DELAY 0, leaks from its precharged units into the ramp
at ff and 85 C, which lengthens the ramp there.

Attempts, each on a scratch copy of the schematic (timer_delay at the seven corners,
signoff sim, schematic):

1. Cs1 straight on the ramp, the three units 4 x 3.2 um behind low-Vt gates as DELAY1's:
   DELAY 0 read 16.69 ns at ss_rc_low (+10.5%), 20.29 ns at ff_cold (-2.5%) and 29.53 ns at
   ff_rc_high (-0.6%).
2. Cs1 behind its old gate, held on, and DELAY0's unit behind a second gate like DELAY1's:
   within 0.3% at the cold and typical corners, but +1.3% at ff_hot and +1.6% at ff_rc_high
   (30.17 ns, over the settling_delay row's 30), from the second gate's leakage.
3. Both gates' pfets made to leak less, of regular Vt or 0.7 um long: -1.3% at ff_hot and
   -1.5% at ff_rc_high, and with the regular-Vt pfets DELAY 3 read 1.678 times DELAY 0 at
   ss_rc_low, under its 1.8, as the units then follow the ramp late at ss and -40 C.

Fix: Cs1 behind its old gate held on; DELAY1's gate pfet as before (0.42 x 0.35 um, low Vt),
DELAY0's 0.7 um long, and both gates' low-Vt nfets wider (1.68 and 1.26 um) so that their
units follow the ramp near the trip; the units 4 x 2.6 um. DELAY 0 reads within -0.4% and
+0.2% of its old figure at the seven corners (15.08 ns at ss_rc_low, 29.70 ns at ff_rc_high;
the first delay 29.78 ns there), and DELAY 1, 2 and 3 read 1.32 to 1.40, 1.66 to 1.74 and
2.00 to 2.12 times it (timer_delay, schematic, signoff sim).
