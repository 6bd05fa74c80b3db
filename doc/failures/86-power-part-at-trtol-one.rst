The power bench's second part at trtol 1
========================================

The clean run of .ci/run on commit a3b0d9b (2026-12-25, started 19:23 UTC, exit 2 after
about 80 minutes, 555.8 CPU-minutes of ngspice in 203 runs, largest run 2,657 MB) met every
row of the macro at tt, ss_cold and ff_hot but power_codes: 315.48 LSB at tt. The power
bench runs the routed logic's kit cells as transistors one part at a time; its first and
third moving parts read code 703 for the ideal 700, and its second read 1023 and drew
405.0 uW in the part against 3.4 to 13.6 uW in the others. Every block configuration ended
SIGNOFF PASS, and the dc, ripple and startup benches at ff_hot, which had failed before,
converted every time.

The second part's deck from that run, rerun straight through ngspice with the macro
settings, drew 405.0 uW again with xtrtol 1 and 5.0 uW with xtrtol 2, the setting before
(failure note on the CKC latch held at its balance). So the part's transistor logic settles
into a drawing state under the tighter trtol; where and when has not been traced.

Fix: not made yet. The part's nodes from its start are to be saved under xtrtol 1 to find
the cell that draws the current, and the power bench is to pass before the macro is signed
off.
