Long-channel delay inverter kicking below ground
================================================

The first turn-on delay used a long-channel inverter, whose channel coupling pushed HOLD_LATE 0.36 to 0.57 V below ground on TRACK's falling edge.

A minimum-size nfet drives the RC instead.
