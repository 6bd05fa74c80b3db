Switch gate-drain overstress on input steps
===========================================

The main switch's gate-drain voltage reached 2.03 V at tt, because the boost rose faster than the top plate followed a 1.2 V input step.

A weak M2 (0.42/1 um) makes the boost ramp over a few ns.
