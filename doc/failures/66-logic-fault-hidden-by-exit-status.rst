Planted logic fault counted as not caught
=========================================

In the run of .ci/run on commit 8708965 the faults check failed on range1_trial_order: "no
item of spec:logic_bench went from pass to fail". The patched logic did fail the testbench (25
of 86 checks in a copy run outside signoff), but the bench's command exited 1, so signoff
took the run as one that gave no value, which is no catch.

Cause: tests/logic/run.tcl exited non-zero whenever a check failed, mixing "the logic is
wrong" with "the bench could not run".

Fix: the bench exits 1 only when a compile fails or the run stops before its summary; its
figures failures and unknown_outputs judge the logic. In the run on commit 4525373 the fault
was caught.
