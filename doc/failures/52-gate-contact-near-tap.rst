Switch gate contact too near the substrate tie
==============================================

Magic reported licon.9 + psdm.5a on all twenty ladder switches: the poly contact of each nfet gate lay 0.23 um from the p+ substrate-tie strip below it, and the kit counts a tap's p+ implant as p-diffusion for that rule (0.235 um).

The tie strip now lies 0.1 um lower, with the kit cells' ground rail moved with it so that both still share one line.
