Settling delay long at ss_cold with the real bias
=================================================

The timer was sized against a 2 uA stand-in for the bias block. The resistor-referenced bias gives about 1.5 uA at tt and 1.05 uA at ss_cold on the timer's mirror unit, so the default delay is 25.7, 44.4 and 18.0 ns at tt, ss_cold and ff_hot, outside the 10 to 30 ns budget at ss_cold.

The timer no longer takes a current from the bias block. Each delay is a ramp that discharges through a high-po poly resistor into nfet gate-oxide capacitors, so it follows a ratio of kit devices rather than a mirrored current (see the notes on the MIM ramp and the trip inverter). The default delay now reads 20.0 to 22.6 ns over the five corners, from signoff/timer.toml.
