Ron probe on the P clock skewed the sample
==========================================

switch_sample_error read 0.26 LSB at ff_cold, over its 0.25: the bench's third switch, which measures Ron, shared TRACKP's buffer, so the P switch opened later than the N switch and the held difference carried an offset of about 0.4 mV at every input.

The probe switch has its own kit buffer, and each switch's clock carries the macro's 15 fF wire: 0.16 LSB at ff_cold.
