Bench DC paths swamped by gmin
==============================

The fixed-phase benches first gave the floating held nodes (inn in the
amplify phase, ng in the zeroing phase) a 1 TOhm DC path. The simulator's
default gmin of 1e-12 S is a 1 TOhm path from every node to ground, so it
set these nodes instead and the operating point was wrong.

The bench-only paths are 1 GOhm, with poles of 31 Hz and 20 Hz against C_os
and C_hold, and the decks that use them set gmin to 1e-15 S.
