MIM ramp capacitors follow the resistor's corner
================================================

A poly resistor discharging a MIM capacitor took 10.8 to 18.7 ns to reach half the supply over the five corners, a spread of 1.73, against the 1.6 that the 25 to 40 ns timeout allows. The high-R corners are also the high-C corners of the MIM, so the two errors add.

The ramp capacitors are thin gate oxide, whose thickness rises in the slow corner as the resistance does: the same resistor over an nfet gate spread 1.29.
