Memory bench started its latch metastable
=========================================

The first cut of the comparator memory bench (benches/blocks/comparator_memory.sp, run at
ss_cold on the schematic) read the full-scale decision, CKC to READY, as 1.06 ns at
+500 LSB and 0.906 ns at -500 LSB. With DEC defined before the first trial the same
decisions read 1.512 ns (DEC changes) and 0.760 ns (DEC holds).

Cause: the operating point left the set-reset latch that holds DEC at mid-supply, DEC
and its complement both at 0.675 V, so the first decision of every run started from a
metastable latch and neither figure was a decision the converter makes.

Fix: ``.nodeset v(dec)=0`` puts DEC low at the start (its complement at 1.62 V at
ss_cold), so a negative first trial keeps DEC and a positive one changes it. The
thresholds did not move (0.064 LSB of shift at ss_cold in both cuts); the fastest
decision is now taken where DEC holds.
