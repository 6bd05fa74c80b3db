Tap selector cost and settling
==============================

The one-hot tap decoder of ladder_unit held 168 MOSFETs a side, about a third of the macro, and every conversion paid for them at every time point. A four-level binary tree of transmission gates (68 MOSFETs) was tried again and settled to 28 to 50 mV at ss_cold for every sizing and bit order tried, against 7.5 mV, as the earlier note on the tree found.

The selector is now a 4:1 gate in each group of four taps and a 4:1 gate into the bottom plate, steered by two one-hot predecoders of kit nand2_1 and inv_1 cells (96 MOSFETs a side). With the tap pfets at twice the old width it settled to 6.4 mV at ss_cold but 7.6 mV at ss_hot, where the first ladder step (L16 to L8) is slowest. Root gates narrower than the tap gates (1.3 and 3.5 um against 1.5 and 4 um) put less load on the bottom plate and give 6.6, 6.9, 1.5, 0.5 and 0.2 mV at ss_cold, ss_hot, tt, ff_hot and ff_cold. One conversion at tt took 0.66 of the CPU time of the one-hot design.
