FORCE too short
===============

FORCE was 0.48 ns wide at tt, because the timeout ramp recharged as soon as CKC fell.

The recharge is held about 2 ns after CKC falls, through a long-channel delay and a NAND, for 1.7 to 3.6 ns.
