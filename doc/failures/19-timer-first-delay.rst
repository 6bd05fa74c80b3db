First settling delay faster than the rest
=========================================

Four timers sharing VBN, with the mirror drains falling to 0 V while held, kicked VBN by up to 33 mV at each ramp start, so the first delay read 20.3 ns against 22.6 ns for the later ones.

The mirror current is steered to VDD while a ramp is held.

The later timer draws no current from VBN, so this kick no longer arises.
