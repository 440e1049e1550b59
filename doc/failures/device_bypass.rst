Device bypass
=============

ngspice's ``bypass=1`` option skips the evaluation of a device whose
terminal voltages have hardly moved. On the whole-macro transient at tt
(xtrtol=2, core extracted, decks of commit 7d0d084) it made the run
nearly ten times slower, at 452 s of CPU, and wrong: ripple 3.06 mV against
0.25 mV and wake-up 24.9 us against 14.6 us. The decks leave bypass off.
