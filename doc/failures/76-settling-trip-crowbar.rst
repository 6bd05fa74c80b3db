Settling trip upsized past the power row
=======================================

Ten timers in one deck at ss_rc_low spread the settling delay at DELAY 0 with a sigma of
0.56 and 0.27 ns for two kit mismatch seeds, and the timeout with 0.46 and 0.52 ns
(benches/blocks/timer_mismatch.sp with ten timers, on the schematic as it stood before this
note, signoff sim --samples 2). Most of it is the threshold of the minimum trip inverters,
a 0.42 x 0.15 um low-Vt nfet against a 0.42 x 0.35 um low-Vt pfet, read on a ramp of
about 40 mV/ns.

Cause: the trip inverter of the settling ramp conducts from both rails while the slow ramp
passes between the pfet's threshold below VDD and the trip, several ns of each trial. Its
crowbar charge grows with its width, and the power row (timer_power, 20 uW at tt and 1 MS/s)
left 5 uW.

Attempts, each on a scratch copy of the schematic (timer_delay, signoff sim, schematic):

1. Sixteen trip inverters in parallel (mult 16) and four of the next stage: the settling
   delay's sigma fell to 0.15 and 0.12 ns at ss_rc_low (timer_mismatch, ten timers), but a
   trial took 5.72 pJ against 1.61 pJ, and timer_power read 57.6 uW at tt.
2. The same width over length at four times the gate area, 0.84 x 0.3 um and 0.84 x 0.7 um:
   16.5 uW at tt, but DELAY 0 moved by +14.8 to +15.7% at ss_cold, ss_hot and ss_rc_low and by
   -1.1 to -1.5% at ff_hot, ff_cold and ff_rc_high, where the recoding keeps it within 2%
   of its old figure: the longer channel moves the nfet's threshold less with the process
   corner.
3. Four in parallel: 24.0 uW at tt.

Fix: two trip inverters in parallel, and two of the next stage, with Cs1 0.1 um shorter for
their gate. timer_power reads 19.47 uW at tt (timer_delay, tt, schematic, signoff sim), and
the settling delay's sigma 0.28 and 0.19 ns at ss_rc_low, mean less three sigma 14.51 ns
(timer_mismatch, eight timers a seed, two seeds, schematic, signoff sim --samples 2). The
timeout's trip, whose ramp falls only on a stalled trial, is sized on its own
(77-timeout-trip-balance.rst).
