Cascode well lifts the gate during the supply ramp
==================================================

switch_reset_off read 0.45 V at ss_cold, over its 0.3 V: while VDD ramped and the logic was not yet awake, the well junction to a deep n-well at VDD coupled CASCODE up to about 0.6 VDD, and M9, with its body at CASCODE, passed it on to the gate. Without that capacitance the body tie alone gave 0.31 V.

The deep n-well is tied to CASCODE with the well, so its junction to the substrate holds CASCODE down instead: 0.17 V at ss_cold.
