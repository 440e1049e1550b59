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
- The path of the Icarus image is written with $ROOT, which only signoff
  replaces. A deck run outside signoff by benches/points.py has its project
  includes written in place with $ROOT replaced.
- In batch mode a control section that says `run` repeats the analysis of
  a .tran line. The co-simulation deck keeps its .tran line and a control
  section without `run`.
- As a signoff bench, the runner first exited non-zero when a testbench
  reported failures, so a planted sequencer fault voided the run instead
  of failing the row. With --bench it now exits non-zero only when a
  testbench did not finish, and the figures report the failures.
- The runner read the summary from the previous log when a testbench no
  longer compiled. It now removes the image and log before each run.
