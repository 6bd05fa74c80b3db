Codes that moved with the time step
===================================

With TSTEP at 10 ns the single conversion at 0.3 V read 636 (639 with KLU) instead of the 641 read with TSTEP at 1 ns. The larger maximum step let the timer ramps and the DAC settling be integrated too coarsely, so a decision was taken on a different state.

Every macro bench keeps TSTEP at 1 ns. KLU is used, since it gave the same code as SPARSE at 1 ns and took 14% less time.
