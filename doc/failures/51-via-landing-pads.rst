Via landings of the switch block too small
==========================================

The channel of the ladder switches failed m2.5 in KLayout and met2.5 in Magic hundreds of times: the landing pads of via1 were 0.26 um wide, so metal2 passed the cut by 0.055 um on every side, where the kit wants 0.085 um on two adjacent edges. The pads of the unit tiles were already larger and passed.

Every via1 of the block now lands on 0.32 um square pads of metal1 and metal2, and the stubs of adjacent switches were moved 0.3 um apart, which also cleared met1.2 and met2.2 between neighbouring gates.
