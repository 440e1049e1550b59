Offset stored by the wake-up zero
=================================

The zero at wake-up ends two cycles after alive, while the loop is still
open and the core sits where the start-up left it. The offset it stores is
off, and the first amplify phase ran 1.5 to 2.9 mV away from the settled
VREF (tran bench at tt and ff_hot, schematic). The first periodic zero
corrects it, but only after a whole period, and the correction step falls
inside the period after it.

The first amplify phase after a wake-up is now 8 cycles, long enough for
the loop to settle, and is followed by a zero taken on the settled loop.
VREF is then at its settled value 13 cycles after the first amplify phase
rather than 32, and the regular period starts from there.
