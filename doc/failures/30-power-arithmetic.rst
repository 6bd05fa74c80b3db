Power figure lost in the control section
========================================

The first power bench multiplied its averaged currents by {vdd} and {vref} inside .control, where the parameters are not substituted, so the whole run printed no power figure and its codes were not read.

The deck now averages the product of each source's own voltage and current. Its run at tt read 135.0 uW and code 703 for the ideal 700.
