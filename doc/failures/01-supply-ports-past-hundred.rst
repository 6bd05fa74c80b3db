Unit lines dead behind a wide subcircuit
========================================

The first macro run converted every input to 1023. The 126 unit-line inverters sat in one subcircuit of 128 ports with VDD and VSS last, and ngspice-45 silently left the supplies of that subcircuit unconnected once they stood past the hundredth port, so every line stayed low.

The inverters are now placed directly in andante_adc, and the logic's subcircuit, which needs 158 ports, takes VDD and VSS as its first two ports.
