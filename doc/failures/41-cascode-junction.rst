Cascode junction under the boosted gate
=======================================

The new switch rows showed the cascode M9's drain junction to its body at VSS reverse biased by the boosted gate, 3.10 V at ff_hot, and its source, held at VDD by M11 while tracking, 1.98 V above its body, both over the kit's 1.95 V.

M9 sits in its own p-well in a deep n-well, both tied to its source CASCODE, so its drain junction sees only its drain-source voltage: at most 1.60 V over every edge, and the largest body-source voltage of the switch is 1.20 V (M1 and M2 at a 1.2 V input).
