Offset stored by the wake-up zero
=================================

The zero at wake-up ends two cycles after alive, while the loop is still
open. Alive trips once vbg passes A, at 45 to 73 % of the nominal current,
so the core sits 10 to 21 mV away from its settled A through that zero.
When the C_os plate then moves from that A to the settled B, about 2 % of
the step stays on the stored offset (roughly 0.1 pF on inn against C_os).
The first amplify phase ran 1.5 to 4 mV away from the settled VREF. With
the larger reconnection dip of the first circuit, wake-up at 125 C took
42.6 us at tt and 41.5 us at ff_hot (tran bench, schematic, before the
plate-switch dummies), and the period measured after the
first periodic zero held its correction step.

The first amplify phase after a wake-up is now 8 cycles, long enough for
the loop to settle, and is followed by a zero taken on the settled loop.
VREF is at its settled value 13 cycles after the first amplify phase
rather than 32, and the regular period starts from there.

A start-up injector that drives ng in proportion to A - B until S4 first
closes was also tried. It landed the core at 94 to 104 % of its current
and met the wake-up time, but it was not kept, because the settling zero
does the same in the sequencer with no analog parts.

The settling amplify and zero were later replaced by a settling
transconductor in the start-up (see the note on the wake-up that missed
its row hot and overshot), because at 125 C the settling zero ended too
late for the wake-up time.
