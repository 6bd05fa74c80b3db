Binary-tree tap selector too slow at ss_cold
============================================

A four-level tree of transmission gates in ladder_unit reached only 7.5 to 16 mV of settling error at ss_cold for any sizing, because four gates in series are weakest near 0.8 V at 1.62 V and -40 C, and wider gates add bottom-plate load.

The selector is a one-hot decode of kit nand4_1 and inv_1 cells with one low-Vt gate a tap, which settles to 5.6 mV. It costs 280 MOSFETs a side, the largest share of the macro's simulation time.

A later selector with one-hot predecode and two gates in series replaced it, at 96 MOSFETs a side; see the note on the tap selector cost.
