Model converted on an empty map
===============================

The first build of the model bench under Verilator read code 0 for zero input and 1007 for
+100.5 LSB. Every unit line followed bit 4 of the code: the first five trials moved nothing
and the sixth moved the whole array.

Cause: the bench declared RST_N with an initial value of 0. Verilator gives a variable its
initial value without an edge, so the chain's asynchronous reset never fired and the chain
held zeros, which put every unit in the 1-group. Icarus starts the same variable at X and
sees the fall from X to 0 as an edge, so the same sources worked there.

Fix: the bench starts RST_N high and pulls it low for 100 ns before the first command, as
the MCU does after the supplies ramp. The logic testbench keeps a reset at time zero, and its
reset test fails on any unknown output, in Icarus.
