Codes moved by a loose charge tolerance
=======================================

With chgtol 1e-12 (gear, xtrtol 2) one conversion cost about half the iterations, and the single bench at tt kept its code. On longer runs it did not hold: the ripple bench's inputs, converted six times at tt with no ripple and no aggressor, read 196, 804, 195, 803, 196, 803 where the default charge tolerance reads 196 and 804 every time, and one conversion of the single bench at ff_cold (-0.7 V) and the first conversion of a dc run at tt never raised DONE. The truncation test then lets the charge on small nodes drift by up to a femtocoulomb a step, which a floating top plate and a latch at its decision point do not forgive.

chgtol stays at its default. Every simulator setting is judged on the codes of a whole multi-conversion bench, not on one conversion.
