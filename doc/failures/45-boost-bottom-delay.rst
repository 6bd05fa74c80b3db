Delayed boost-bottom ground leaves the pin dip
==============================================

The input pin dips by 20 to 48 mV for about 0.1 ns at each sample edge. Releasing M3 about 1 ns later, through a 24 kohm poly resistor, left the dip as it was (34 to 41 mV at ff_hot) and let the floating boost bottom swing to -0.24 V, a junction forward bias of 0.68 V. Of the 11.5 fC drawn from the pin at the edge, M2 carries 1.8 fC; the rest is M1's own channel and gate charge.

The release stays prompt. switch_sample_error shows that the dip does not reach the sampled charge beyond 0.18 LSB of differential error, offset and gain included.
