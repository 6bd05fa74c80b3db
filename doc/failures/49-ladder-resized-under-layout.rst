Ladder unit resized under the layout
====================================

While the array was drawn, ladder_unit changed from a four-level tree to a one-hot predecode with a 4:1 gate in each group of taps and a 4:1 gate into the bottom plate, and its root gates were made narrower than the tap gates (1.3 and 3.5 um against 1.5 and 4 um). The layout, drawn with one switch size, failed LVS on the eight root devices only.

The layout script now takes the kit cells and the switches of the ladder unit from two tables at its top, and the tap and root switch sizes as four parameters, each read from xschem/ladder_unit.sch. A change of the schematic's sizes or wiring is a change of those lines, and LVS says when they differ.
