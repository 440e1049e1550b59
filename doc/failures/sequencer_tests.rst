Sequencer testbench and co-simulation faults
============================================

- Icarus 13 evaluates $isunknown of a concatenation wrongly. The checks
  reduce the vector with ^ and compare with x instead.
- A stalled testbench printed nothing and passed. It now has a watchdog
  and the runner fails when the summary line is missing.
- The reset test raised PD after the first clock edge, so the outputs were
  already known. It now raises PD before any edge.
- Icarus misses an edge that is present when its processes start. The
  decks raise PD at 10 ns rather than at time zero.
- $ROOT is expanded only in the deck itself, not in included files, so the
  path of the Icarus image is rewritten when a deck is run outside signoff.
- A deck with both .tran and a control-section tran ran the transient twice
  in batch mode. Each deck now has exactly one.
