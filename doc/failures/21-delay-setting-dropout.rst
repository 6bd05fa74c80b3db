DELAY 2 short at ss_cold
========================

With regular-Vt transmission gates the switched ramp capacitors dropped out near the trip point at 1.62 V, so DELAY 2 gave 1.57x instead of about 1.9x.

The capacitor switches use low-Vt devices.
