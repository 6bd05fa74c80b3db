Preamp gain of 3.9
==================

The first preamp, with L 0.35 low-Vt inputs and plain 80 kohm loads, gave a gain of 3.9, because the short devices' output resistance of about 150 kohm shunted the loads.

The inputs are L 0.5 with their body at VDD, and nfet bleed sources let the loads be 140 kohm at the same output level, for a gain of 7.2 to 7.8.
