Timeout spread widened by a larger trip inverter
================================================

The timeout read 25.78 ns at ss_rc_low and 39.06 ns at ff_rc_high, 1.515 apart, and under
kit mismatch its mean less three sigma fell to 24.59 and 24.19 ns at ss_rc_low (ten timers
in one deck, two seeds, benches/blocks/timer_mismatch.sp on the schematic as it stood before
this note, signoff sim --samples 2), under the timeout row's 25 ns. Mean plus and minus three
sigma fit 25 to 40 ns only if the corners spread less than 1.6 (1 - 3s) / (1 + 3s), 1.54 for
a relative sigma s of 0.75%.

Cause: sixteen minimum trip inverters in parallel cut the sigma about three times, but the
single minimum inverter had itself been part of the balance of the corners: at ss its own
slow switching lengthened the timeout where the poly and oxide shorten it. With it sixteen
times stronger the spread grew.

Attempts, each on a scratch copy of the schematic (timer_timeout at the seven corners of the
timer and the crossings ss_cold_hv and ff_hot_lv, signoff sim, schematic):

1. Sixteen trip inverters and four of the next stage, the switch 0.42 x 3.8 um: 26.96 ns at
   ss_rc_low to 42.49 ns at ff_rc_high, 1.576 apart over the nine. The best switch length,
   4.4 um, gave 29.20 to 44.61 ns, 1.528, with ss_hot against ff_cold as far apart as the RC
   crossings: the switch trades one pair against the other.
2. Part of the poly as xhigh_po, whose resistance falls 0.25% a degree, to shorten the hot
   corners: alone it read 1.513, limited by ss_hot against ff_cold; in series with high_po
   the operating point at ss_hot put the node between the two resistors at 377 V and no FORCE
   came, a solution that the model's voltage coefficient allows. Not adopted.
3. A strong trip pfet, sixteen of 3.36 x 0.35 um against sixteen of 0.42 x 0.15 um, and the
   switch cut to 0.42 x 3.2 um with 128 um of poly: 26.70 to 37.70 ns, 1.412. The trip then
   sits near VDD less the pfet's threshold and the two pairs of corners close together, but
   the 54 um of low-Vt pfet leaked: the idle power at ff_hot rose by 32 uW (timer_delay at
   ff_hot with and without it).

Fix: the strong pfet with long channels, four of 3.36 x 0.7 um against four low-Vt nfets of
0.84 x 0.6 um (32 and 64 times the old gate areas), four of the next stage, the switch
0.42 x 1.3 um and 135 um of poly. The timeout reads 31.62 ns at tt and 27.24 (ff_cold) to
36.40 ns (ss_hot) over the seven corners of the timer, and 35.49 and 27.52 ns at ss_cold_hv and
ff_hot_lv, 1.336 apart (timer_timeout, schematic, signoff sim); the idle power at ff_hot
is 3.09 uW (timer_delay). Under mismatch its sigma is 0.132 and 0.072 ns at ss_rc_low, mean
less three sigma 27.58 ns, and 0.147 and 0.068 ns at ff_rc_high, mean plus three sigma 36.38
ns (timer_mismatch, eight timers a seed, two seeds, schematic, signoff sim --samples 2); the
rows timeout_mismatch_low and timeout_mismatch_high hold them.
