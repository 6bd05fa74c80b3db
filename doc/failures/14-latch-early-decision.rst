Latch deciding before the first stage
=====================================

The second stage of the first latch regenerated within 0.1 ns of CKC rising, before the first stage had built a difference, so DEC followed unequal output loads and ignored a -3.5 mV input.

Stronger reset pull-ups (W 3), a slower first-stage tail (L 0.5), equal inv_1 loads on both outputs, and a NOR latch with an a22o completion gate for READY.
