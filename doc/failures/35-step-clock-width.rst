Step clock as narrow as READY
=============================

The logic was clocked by READY or FORCE. READY falls with CKC, which falls on READY itself, so it was about 1.0 ns wide at ss_cold at the logic's input, close to the kit flop's minimum clock pulse of about 0.8 ns at ss, -40 C and 1.60 V.

The timer gives a step clock, STEP, set by READY or FORCE and cleared at the next CKC, while tracking and in reset. It is 10 to 12 ns wide at DELAY 1 and 22 to 25 ns on a forced trial, and rises 0.1 to 0.5 ns after READY or FORCE, so DEC still leads it. It feeds the logic's READY input, and the FORCE input is held low.
