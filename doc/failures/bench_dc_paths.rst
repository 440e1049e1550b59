Bench DC paths of the fixed-phase decks
=======================================

The fixed-phase benches first gave the floating held nodes (inn in the
amplify phase, ng in the zeroing phase) a 1 TOhm DC path. The simulator's
default gmin of 1e-12 S is a 1 TOhm path from every node to ground, so it
set these nodes instead and the operating point was wrong. The paths went
to 1 GOhm, and the decks set gmin to 1e-15 S.

At the fast corner and 125 C the operating-point check of the stab, psrr
and noise decks then failed with V(A) - V(B) of 11 mV: about 11 pA of
junction leakage into inn flowed through the 1 GOhm path. The paths are now
10 MOhm and noiseless (noisy=0), so that they neither shift the operating
point nor add noise at 10 kHz. The path from inn to B lies beside C_os and
adds no pole; the one on ng makes a pole of 1.9 kHz with C_hold.
