DELAY 1 not half the default
============================

About 3.5 ns of fixed overhead made DELAY 1 read 0.58x of the default.

The always-connected ramp capacitor was made smaller, so DELAY 1 reads 0.50x at tt.
