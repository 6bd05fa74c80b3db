Power bench in equal parts over its CPU time
============================================

The first cut of the power bench in parts cut the synthesised logic into 8 parts of about
3,000 MOSFETs, each run as kit cells while the macro converts and the rest of the logic runs
in Icarus. Its first part held 2.6 GB, under the 4 GB bound, but had taken 8 CPU-minutes
without ending the 1.15 us transient at tt when it was stopped: 8 such runs would have cost
about an hour, against the bench's 30 CPU-minutes.

Cause: every sky130 MOSFET instance carries its own model bins, and a part costs about
3.8 us a MOSFET a Newton iteration (13 ms an iteration for 3,000 MOSFETs against 1.6 ms for
the macro, measured on the first 200 ns at tt), through the macro's 19,000 to 31,000
iterations of a conversion, switching or not. Six of every ten of the logic's MOSFETs are the
map register and what decodes it alone, whose inputs hold still through the conversion.

Fix: flow/logic_parts.tcl finds the cells whose every input holds still while the pins that
the bench holds do (a flop's output counts as still while its clock, set and reset are), 994
cells and 14,946 MOSFETs, and cuts them into 4 quiet parts, each run for its leakage after
reset in 250 ns without the macro (about 25 CPU-seconds each); only the other 1,069 cells,
8,966 MOSFETs, run in 3 moving parts while the macro converts. At tt a moving part took
441 CPU-seconds (part 1, 2,994 MOSFETs, 31,409 iterations).
