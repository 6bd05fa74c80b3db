Decisions forced with a coarse time step
========================================

With gear integration, xtrtol 2 and a 5 ns largest step, the single bench at tt read 649 for an ideal of 640, and the conversion took 352 ns instead of 270: three decisions had gone to the timeout. Either setting alone kept the code. The logic's receivers see an analog crossing only at a time point, so a coarse step between decisions moves the events that pace the trials.

The largest step stays at 1 ns, and the macro benches run gear with xtrtol 2.
