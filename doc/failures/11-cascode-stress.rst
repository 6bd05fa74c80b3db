Gate-discharge cascode overstress
=================================

The gate-discharge cascode M9 reached 1.88 V drain-source at ss_cold, 16% over VDD.

A low-Vt cascode, a 2 um M10, a 10 fF cascode capacitor and a boost capacitor of about 520 fF bring it to 1.04 VDD on edges and within VDD when settled; the edges stay on a stretch row.
