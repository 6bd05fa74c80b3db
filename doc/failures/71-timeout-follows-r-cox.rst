Timeout followed R x Cox below its row
======================================

At the crossing of ss transistors with low resistors and capacitors (ss_rc_low: 1.62 V,
-40 C) the timeout read 21.86 ns against the timeout row's 25 to 40 ns, and 39.49 ns at
ff_rc_high (timer_timeout bench, schematic, signoff sim with the timer's corners).

Cause: the timeout ramp discharged through 143 um of high-R poly into gate oxide, as the
settling ramp does, so both moved with R x Cox. The sign-off corners pair high R with ss
(thick oxide) and low R with ff, where the two cancel; the RC crossings pair them the
other way. The settling delay at DELAY 0 ran from 15.06 ns (ss_rc_low) to 29.72 ns
(ff_rc_high), a spread of 1.97, and the timeout, about 1.32 to 1.45 times it, from 21.86
to 39.49 ns, 1.81. The row allows 40 / 25 = 1.6.

Attempts:

1. A timeout at a fixed multiple of the settling ramp. With the delay spreading 1.97, a
   multiple k meets 25 ns at ss_rc_low only for k >= 25 / 15.06 = 1.66, which gives
   49.3 ns at ff_rc_high, and 40 ns at ff_rc_high only for k <= 40 / 29.72 = 1.35, which
   gives 20.3 ns at ss_rc_low. Run with the poly at 167 um: 25.38 ns at ss_rc_low,
   34.90 ns at tt (over timeout_typical's 33) and 46.08 ns at ff_rc_high.
2. The ramp's resistance mostly from a long-channel nfet, whose R x Cox moves little with
   the process: W 0.42 L 7 um and 20 um of poly read 34.4 to 34.9 ns at tt, ss_cold,
   ff_hot and both RC crossings, but 51.53 ns at ss_hot and 21.28 ns at ff_cold: the
   channel's resistance rises with temperature and falls with the supply.
3. Both in series, the channel taking about a third of the ramp at tt, so that its spread
   (ss_hot against ff_cold) and the poly's (ff_rc_high against ss_rc_low) stay within the
   row together: W 0.42 L 3.8 um with 104 um of poly.

Fix: attempt 3, the run switch of the timeout ramp made the long-channel part. The
timeout reads 31.91 ns at tt, 30.32 at ss_cold, 32.24 at ff_hot, 38.32 at ss_hot, 26.17
at ff_cold, 25.78 at ss_rc_low and 39.06 at ff_rc_high, and 31.13 and 31.97 at the
crossings ss_cold_hv and ff_hot_lv (timer_timeout, schematic). Its margins are thin, 0.78
ns at ss_rc_low and 0.94 ns at ff_rc_high. ss_rc_low and ff_rc_high are now corners of
the timer's configuration (signoff/timer/corners.toml). The settling delay keeps its
poly ramp and still spreads 1.97.
