Time reversal in the Icarus shim
================================

ngspice voided the macro runs with 'time reversal in Icarus Shim VPI'. The analog solver stepped back 2 to 8 ps after the logic had advanced, and with a precision of 1 ps the shim reports any step back longer than one tick.

The logic is compiled with a timescale of 1 ns/100 ps. Steps back under 100 ps then pass silently, and the logic has no delays finer than that.
