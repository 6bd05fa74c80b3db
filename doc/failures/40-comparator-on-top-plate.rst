Comparator input on the top plates
==================================

With the comparator on both top plates of the DAC block benches, dac_attenuation read 0.9784 at ff_hot and 0.9800 at ff_cold, under its 0.98. The preamplifier's W 10 input pair was about 33 fF of the 63 fF that loaded each top plate, most of it on the side driven towards 0 V, where the pfet is fully on.

The input pair is W 6 (L 0.5): attenuation 0.9826 at ff_hot, gain 6.40 at ss_hot, noise 0.246 LSB rms at ff_hot. W 5 left a gain of 6.15 at ss_hot, and L 0.35 or 0.4 at W 6 fell under 6.
