Time reversal in the co-simulation
==================================

One run of the tran bench (fast process, 3.6 V, 27 C) stopped at 3.5 us,
when pd_core fell, with "time reversal in Icarus Shim VPI". d_cosim cannot
take back a step once Icarus has run it. When an output of Icarus changes
later than its delay after the last accepted point, d_cosim cuts the analog
step back to that output, and a further cut for convergence took the
analog time below the time that Icarus had already reached.

The d_cosim delay is now 20 ns, the decks' maximum step, so an output is
always inside its delay and never cuts a step. The phases move 20 ns later
against the clock, all by the same amount.
