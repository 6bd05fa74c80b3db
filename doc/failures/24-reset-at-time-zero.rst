Reset missed at time zero in the testbench
==========================================

The testbench set RST_N low in its declaration, so no falling edge reached the asynchronous reset.

Every input is driven from unknown at 1 ns, as at power-up.
