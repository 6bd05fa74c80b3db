Regular-Vt transmission gates nearly off at ss_cold
===================================================

A 1 um / 1 um transmission gate of regular devices read 0.97 Mohm at 0.9 V at ss_cold, because both devices are nearly off at mid-supply.

The tap gates use low-Vt devices.
