Clock receiver at transistor level
==================================

The clock first passed through a transistor-level receiver before the
analog-to-digital bridge of the sequencer. Its slow input edge cost about
200 time steps on every clock edge and made the whole-macro transient five
times slower than the 60 s allowed for one run.

The clock pin now goes straight to the bridge, whose single threshold is
the receiver's. The sequencer outputs still drive the level shifters
through the kit's buffer cells at transistor level.
