Idle current read from a metastable operating point
===================================================

The operating point left the latch's set-reset stage metastable, with DEC at 0.79 V, and read 26 uA at tt and 73 uA at ff_hot.

Idle currents are taken from a transient, with DEC given a nodeset.
