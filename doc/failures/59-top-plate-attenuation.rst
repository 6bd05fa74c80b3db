Top-plate attenuation of the extracted array
============================================

With the drawn array simulated in place of the schematic one (the sampling configuration lists dac_array as a cell, extracted with capacitance), the dac_step bench read an attenuation of 0.9746 at ff_hot, under the row's 0.98; the schematic with its 25 fF estimate had read 0.9826 there. The extracted top plate carried 52 fF to fixed nets (28 fF to VSS and the substrate, 21 fF to VREFN, 2 fF to VREFP): 34 fF from the wiring, the nine metal4 straps that crossed every VSS, VREFN and VREFP rail of the column gaps and ran beside the dummy plates (VREFN) of the ring and over its top row to their bus, and 18 fF from the fringe of the 64 plates themselves onto the floor of the gaps (the plates extracted alone, with no wiring).

The plates are now joined to each other directly. Every unit carries the same four metal4 fingers from its plate to its tile edges, which meet the fingers of the next plates across the gaps, so the plates form a mesh with no strap and every unit still sees the same metal4 over its own bottom plate. One 0.4 um strap leaves the top row between two dummies for the port. The bottom plates reach 0.2 um further into the row gaps (1.2 um apart, the least that capm.2b allows), so that less of the plates' fringe ends on the VSS rails below. The top plate now carries 32 fF to fixed nets (21 fF to VSS and the substrate, 9 fF to VREFN, 2 fF to VREFP, under 1 fF to the lines), and each unit 0.13 fF more to its own bottom plate; the units' spread in the extracted netlist grew from 0.02% to 0.06% of their mean, the edge units against the centre ones from -0.012% to -0.034%.

With the extracted array listed as a cell of the sampling configuration, its sign-off run read an attenuation of 0.9848 at tt, 0.9888 at ss_cold, 0.9810 at ff_hot, 0.9872 at ss_hot and 0.9819 at ff_cold, and every other row of the switch, the clock, the ladder and the decap held. The three settling rows could not run on it: dac_settle and ladder_settle probe the bottom plates as v(xarray_p.xarray.xunit32.bottom), a name that the flat extraction (xunit32_bottom, inside a dac_side subcircuit of the deck) does not have. Until those probes reach the extracted array, the sampling configuration does not list it and simulates the schematic array, whose cwire_top in dac_side now follows the extraction at 32 fF.

Tried and left: joining the plates by horizontal bridges with the rows tied in one column, or by one strap in one column gap, gave 28 fF but loaded the bottom plates of the units beside that column by up to 0.2 fF more than the others (0.35% of a unit); a metal5 cross on every plate gave 46 fF, its 1.6 um wide arms over the gaps costing more than metal4 fingers.
