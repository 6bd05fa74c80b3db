Ladder switch stubs in the wrong order
======================================

The first extraction of the drawn dac_array matched the 63 units but not the ladder unit: thirteen nets of the switch tree had no partner. The list of pin places of the transmission-gate cell ran nfet gate, drain, source, pfet gate, while each switch of the table names nfet gate, pfet gate, tap side, output side, so every pfet gate was wired to the output side and every output to a pfet gate.

The pin list now follows the table's order (nfet gate, pfet gate, tap side, output side), and netgen matches the whole array.
