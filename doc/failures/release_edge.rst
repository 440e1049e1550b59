Buffer and core released on one edge
====================================

To take a cycle off the wake, the sequencer first released the buffer and
the core together on the second clock edge after PD falls. On that edge
the buffer's first stage coupled into vbg as it woke, and vbg went to
-0.64 V at tt, 3.3 V, 27 C (tran, core extracted, commit 7d0d084), against
-0.12 V with the buffer one cycle ahead. This is the coupling that had
first put the buffer one cycle before the core (design review, W5).

Fix: the buffer leaves power-down on the first edge and the core on the
second, so the cycle is taken off the core's release and not the
buffer's. At tt, 3.6 V, 27 C vbg then goes to -0.135 V and VREF to
-0.123 V after the release, as before the change, and the wake is
14.58 us against 15.09 us (commit 7917b89).
