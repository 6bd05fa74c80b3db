Mirror ratio lost with fingers
==============================

An nf=8 tail against an nf=2 diode mirrored 2.5x instead of 4x, because the kit model takes its width-dependent threshold from the total width rather than per finger.

Every ratio is built from repeated identical W 1, nf 1 instances.
