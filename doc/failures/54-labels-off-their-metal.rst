Port labels of the switch block off their metal
===============================================

Magic moved the labels T0 to T15, C0 to C3 and VDD from metal1 to space when the array was written: the label procedure took its place in the top cell's coordinates while the tracks were painted relative to the switch block's origin, so the labels fell about 100 um away from their tracks.

The label procedure now adds the same origin as the painting one, and Magic writes every label on its metal.
