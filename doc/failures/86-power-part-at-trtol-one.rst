The power bench's second part at trtol 1
========================================

The clean run of .ci/run on commit a3b0d9b (2026-12-25, started 19:23 UTC, exit 2 after
about 80 minutes, 555.8 CPU-minutes of ngspice in 203 runs, largest run 2,657 MB) met every
row of the macro at tt, ss_cold and ff_hot but power_codes: 315.48 LSB at tt. The power
bench runs the synthesised logic's kit cells as transistors one part at a time, the rest of
the logic as the kit's gate-level Verilog in Icarus; its first and third moving parts read
code 703 for the ideal 700, and its second read 1023 and drew 405.0 uW in the part against
3.4 to 13.6 uW in the others. Every block configuration ended SIGNOFF PASS, and the dc,
ripple and startup benches at ff_hot, which had failed before, converted every time.

The second part's deck from that run, rerun straight through ngspice with the macro
settings, drew 405.0 uW again with xtrtol 1 and 5.0 uW with xtrtol 2, the setting before
(failure note on the CKC latch held at its balance).

Cause: the bench, not the circuit. A run of that deck to 200 ns with every node saved showed
the part's current steady at 228 uA from 104.8 ns, and about 100 of the nets that the rest
drives into the part at half the supply, the bridges' level for x. A copy of the rest with a
display on its input holder showed every held input x from time zero until 104.8 ns: the
Icarus shim sets the inputs before any process starts, and the holder only waited for a
change, so until the first input moved it held x, and the rest's kit flops never saw their
reset. The first input to move was the logic's reset itself, entering the receiver's unknown
band on its slow rise (the buffer drives every flop's reset pin in this unrouted netlist),
and the rest's outputs came out x. Under xtrtol 2 the same deck read 5.0 uW; which input
moved first there was not traced. The co-simulation view of the other macro benches has the
same holder; whether an input moves there before the reset's release was not checked.

Fix: the holding process runs once at time zero and then waits for a change, so every input
is known from the start. It was written twice, in the rest that flow/logic_parts.tcl writes
and in the co-simulation view; both now instantiate one module, rtl/cosim/held_inputs.sv. The second part's deck with the mended rest, under
xtrtol 1, read code 703 for 700 and drew 5.0 uW in the part (VDD 65.3 uW, reference 64.0 uW;
run straight through ngspice outside CI, extracted array). The whole power bench at tt with
the mended generator (signoff sim, outside CI) read 146.4 uW, each moving part's code 703 for
700, and the convert and startup benches at tt met their rows with the mended co-simulation
view. The test holder-1 of tests/power.test runs a small rest with a kit flop under ngspice's
shim; with the holder before, it read the buffer of a high input low before any input moved
and the flop's output at the bridges' x level.
