Supply ringing set the time step
================================

A conversion still cost about 250 time points a decision after the tap selector was cut. A scratch copy of the single bench at tt (0.3 V), with VDD, VSS, VREFP, VREFN, the top plates and the timing nets saved, showed why: after every comparator clock edge VDD and VSS rang by 10 to 30 mV with a period of about 0.1 ns, and the step stayed near 10 ps until the ringing died some 5 ns later. The supply pins' 0.5 ohm and 1 nH of package, on each of VDD and VSS, met only the macro's own junction and gate capacitance, so the loop rang at several GHz with a Q far above one.

Fix: a supply decap in the macro, supply_decap, eight 1,600 um2 nfet gates (about 100 pF) between VDD and VSS behind 16 squares of metal1 (about 2 ohm), which damps the package's 1 nH against the decap. In scratch copies of the deck, run straight through ngspice without the sign-off's start-up file (so with trtol 1 and ngspice's default largest step, not the macro's settings), the conversion window took 1,919 time points with a damped 100 pF against 3,075 with none; an undamped 100 pF took 2,282 and rang longer at its own lower frequency, and 50 pF behind 3 ohm took 3,147 points for the whole run against 2,967. Through signoff with the macro's settings, the single bench at tt then took 65 CPU-seconds against 85 before (schematic, one run each, the line drivers already gone), and the dc bench at tt 875 CPU-seconds for its sixteen conversions, with the same sixteen codes as the reference run. The bounce that the ripple bench's aggressor makes at the macro's pins falls with the decap, from 12.3 to 1.9 mV on VDD, so the aggressor rows were measured again with the old four-inverter chain on the same macro (benches/aggressor.sp): the aggressor still exceeds it in peak and rms current and in VDD and VSS bounce.
