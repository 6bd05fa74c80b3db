Model stopped on the block parameters of the dc bench
=====================================================

The first dc bench at tt with the model agreement step (signoff sim on 2026-12-24) measured
no model_agreement: the model stopped with "unparsed line in .../parameters.txt: corner tt",
and after that with "holds 164 of the 165 model parameters".

Cause: model_bench.sv read every line as a name and a number, but blocks.tcl writes the
corner's name as a word; and it counted the temperature among the required parameters,
which model/analysis.py adds to its draws and the block simulations do not write.

Fix: the reader skips the corner line and counts the 164 block parameters, the temperature
optional (27 C where absent). The dc bench at tt then gave model_diff_lsb 0.
