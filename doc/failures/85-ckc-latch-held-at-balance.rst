The CKC latch held at its balance
=================================

With the step clock's latch driven reset between steps, ``signoff sim`` of the dc and ripple
benches at ff_hot (2026-12-25, outside CI) still lost 5 of 120 conversions: no DONE before the
next sample edge, in the dc bench's nominal run (the input at +0.815 V), in its first mismatch
run (three inputs) and in the ripple bench's first conversion at RANGE 1. The clean run of
commit 9fcc728 had also lost one conversion each in the ripple and startup benches at
ff_hot; their cause was not traced.

A copy of the first mismatch run, with the timer's nodes saved, lost two other conversions of
the same run. In the first, after one trial, the settling ramp reached the trip and the solver
took one 0.26 ns step to a point where the CKC latch sat at its balance (Q 0.86 V, QB
0.92 V), the settling trip's output S stayed low and the ramp's recharge switch was half on;
it stayed there, with 1 ns steps, until the next sample edge 340 ns later. A latch regenerates
in tens of picoseconds, and gear with steps twenty times longer damps that growth instead of
following it, so a balance that noise would end at once holds in the simulation. The same copy
of the ripple run, rerun with more nodes saved, converted every time: where it falls depends
on the steps' history.

Cause: the macro benches' settings, xtrtol 2, which loosened the trtol of 1 that the
co-simulated logic sets, so that the step controller let a step jump the whole settling trip.
The copies run with the reference settings here held the latch in every trial.

Fix: xtrtol 1 in signoff/macro_spice.toml. The dc bench's four runs at ff_hot read all 68
conversions, at 30% more iterations (Simulator settings, in doc/simulation_settings.rst).
