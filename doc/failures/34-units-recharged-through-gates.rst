DELAY 2 short: ramp units recharged through their gates
=======================================================

With the switched ramp units recharged only through their 0.42 um transmission gates, the four units of DELAY 2 were not back at VDD in the 3 ns between CKC rising and READY falling. After the first trial DELAY 2 read 1.67x and DELAY 3 1.26x of the default at tt, against at least 1.7x and 1.3x, while the first delays read 1.98x and 1.49x.

Each switched unit has its own precharge pfet, driven with the ramp's.
