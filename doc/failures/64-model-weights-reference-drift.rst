Model's weight deck stopped at ss_cold
======================================

The model bench's block simulations stopped at ss_cold (signoff sim of the model bench at
ss_cold on 2026-12-24): "a step of the P side still moved 0.0162 fC in its last 2 ns, over
0.0077 fC". They had passed at tt and ff_hot.

Cause: the bound was too tight for what the deck measures, not a step that failed to settle.
The drift of a unit's step in its last 2 ns grew with the unit's index, to 2.1e-4 of a unit's
76.9 fC for unit 61, and was the same on both sides; the step of all 63 units back to VREFN
moved only 3e-4 fC. It is the reference recovering through its package after each step:
the held top plate sees the recovery as charge from every unit already at VREFP. The first
bound, 1e-4 of a unit's charge, sat below it.

Fix: the bound is 5e-4 of a unit's charge, 0.008 LSB, a third of the MCU's estimate error
(0.023 LSB rms in the model bench at tt). The sum check, one step of all units against the
units' summed charge within 0.1%, is unchanged.
