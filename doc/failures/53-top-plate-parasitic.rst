Top-plate parasitic above the estimate
======================================

dac_side's schematic estimates 25 fF on TOP for the wiring. The first extraction of the drawn array gave 71 fF from TOP to fixed nets, 34 fF to VSS and the substrate and 34 fF to VREFN, from the nine metal4 straps and their bus over the dummy ring and from the fringe of the capm edges. The 32-unit step on the top plate read 0.586 V, 2.3% under its ideal 0.6 V with the switch and the comparator's input.

The straps were narrowed from 0.8 to 0.4 um and start just below the first row of units, and the VSS shield under the row gaps is wide only over the line tracks. TOP now carries 54 fF to fixed nets (28 fF to VSS, 21 fF to VREFN, 2 fF to VREFP, 3 fF to the ladder bottom plate, under 1 fF to all 63 lines). The rest is the substrate under the straps and the ring, so the estimate in dac_side should rise to about 55 fF when the side is drawn.
