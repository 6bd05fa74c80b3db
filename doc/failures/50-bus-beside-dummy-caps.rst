Supply buses too near the dummy caps
====================================

The first DRC of the array reported capm.2b_a in KLayout and capm.11 in Magic on the right side: the VSS, VREFN and VREFP buses there are metal3, and a sign slip in their mirrored places put the VSS bus 1.0 um from the capm of the right dummy column, where unrelated metal3 must keep 1.2 um from a bottom plate and 1.34 um from capm.

The buses on the right now mirror those on the left, 1.5 um from the capm.
