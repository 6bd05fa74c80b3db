Settling delay long at ss_cold with the real bias
=================================================

The timer was sized against a 2 uA stand-in for the bias block. The resistor-referenced bias gives about 1.5 uA at tt and 1.05 uA at ss_cold on the timer's mirror unit, so the default delay is 25.7, 44.4 and 18.0 ns at tt, ss_cold and ff_hot, outside the 10 to 30 ns budget at ss_cold.

Not fixed yet. The conversion still ends within 700 ns at ss_cold. The fix is to size the timer's ramp capacitors, or the bias's VBN branch, against the real current, and to run the timer benches from the real bias block.
