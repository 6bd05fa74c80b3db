Early TEST decision not caught at first
=======================================

With no comparator offset in the behavioural array, taking the TEST decision before the test unit stepped gave the same codes.

A case with a -0.25 LSB offset was added, which catches it.
