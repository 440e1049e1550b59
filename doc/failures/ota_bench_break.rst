Loop break of the error amplifier bench
=======================================

The ota bench first broke the zeroing loop with 1 MH and 1 F. At 100 MHz
their admittances span 23 decades, beyond double precision, and above
30 kHz the return ratio turned to noise. The bench read a crossover of
89 kHz and a phase margin of -5 degrees, against 1.4 MHz and 94 degrees
from the stab bench.

The break elements are now 1 kH and 1 uF, a resonance at 5 Hz, and the
bench reads 1.36 MHz and 94 degrees at tt.
