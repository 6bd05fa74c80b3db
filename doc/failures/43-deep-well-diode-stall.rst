Kit deep n-well diode stalls the transient
==========================================

The kit's parasitic diode of the p-well to the deep n-well (pw2dn) on CASCODE ended switch_track at ff_hot with "timestep too small" at the first turn-on, where its bias passes through zero.

A capacitor estimated from the kit's diode (18 fF for 56 um2 of deep n-well to the substrate, measured with the same model at 1 V) stands in until the switch is drawn and extracted.
