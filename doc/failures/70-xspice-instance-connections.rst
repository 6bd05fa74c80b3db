XSPICE instance of too many connections
=======================================

The first cut of the power bench in parts (one part of the logic as kit cells, the rest in
Icarus through d_cosim) stopped in two of its parts before the transient: one with "Error:
realloc: can't allocate -2147483648 bytes", the other silently, with exit status 0. Each had
one dac_bridge instance driving every net out of the rest, 228 and 319 bits.

Cause: ngspice 45 takes at most 398 connections on one XSPICE instance. Measured with a
d_cosim of one input and N outputs through dac_bridges: a dac_bridge of 199 bits (398
connections) ran and one of 200 failed; a d_cosim of 1 + 397 bits ran and one of 1 + 398
failed. The wider port limit of the shim (32 bits) is another.

Fix: flow/logic_parts.tcl writes the bridges in groups of at most 64 bits and stops with an
error when the rest's inputs and outputs together pass 398; the bench fails a run whose log
lacks any of its printed figures, so a silent stop cannot pass.
