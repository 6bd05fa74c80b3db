Regular-Vt trip lags the RC ramp at ss_cold
===========================================

With a minimum regular-Vt inverter on the RC ramp, the ramp had reached 0.39 of the supply when the second stage switched at ss_cold, against 0.45 at tt: near its threshold at 1.62 V and -40 C the inverter passes little current, and its output follows late. The trip delay spread 1.35 over the corners.

The first inverter of each trip is low-Vt, n 0.42/0.15 and p 0.42/0.35. Its trip moves the other way from the RC, and the same ramp spread 1.09.
