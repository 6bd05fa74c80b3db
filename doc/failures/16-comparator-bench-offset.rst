Comparator bench starting off zero
==================================

The first comparator bench started its input at +0.5 LSB, and the MIM coupling of the top plates shifted every later level, so the trials saw -1 and 0 LSB.

The input starts at zero and every level is reached by a step.
