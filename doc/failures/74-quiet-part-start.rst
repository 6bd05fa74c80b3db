Quiet logic part started from rest
==================================

The first quiet-part deck of the power bench (part 4, 3,756 MOSFETs of the map register and
what decodes it alone, run at tt) spent 43 of its 65 CPU-seconds on the operating point: both
gmin steppings failed and source stepping took 3,291 iterations. Started from rest instead
(uic, reset low until 100 ns), it took 23 CPU-seconds but read 0.020 uW, against 0.0090 uW
for the same part run as transistors while the macro converts (the moving parts' deck).

Cause: from rest, the inner nodes of stacked transistors that are off start at 0 V and charge
only through leakage, over microseconds, so the average from 150 to 250 ns held their
charging current.

Fix: the quiet deck starts from the operating point again. At time zero d_cosim holds the
rest's outputs low until the rest's first step, and in the deck as it stands, with its bridges
in groups of 64, dynamic gmin stepping found the point at once: 19 CPU-seconds, 0.0079 uW.

Still open: in the bench's run at tt, quiet part 5's operating point again needed source
stepping (7,730 iterations), and the part read 0.042 uW against 0.008 uW for each of the
other three quiet parts; the 0.03 uW between them stays in that run's logic figure.
