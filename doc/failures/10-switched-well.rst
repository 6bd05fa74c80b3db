Switched well of the boosted pfets
==================================

Switching the boosted pfets' well between VDD and the capacitor top left the well floating, kicked 0.3 V below VDD by gate edges, and a well capacitor made it lag the boost by 0.7 V.

The well is tied to the capacitor top. A diffusion is then forward biased by up to 0.29 V for about 1 ns at turn-off, which the switch_junctions row holds below 0.35 V; a strictly reverse-biased design is still open.
