trtol cut for XSPICE devices
============================

The whole-macro transient cost about 60 s of CPU on one thread where 45 s
was the aim. ngspice lowers trtol from 7 to 1 in any circuit that holds
XSPICE devices, and the sequencer's co-simulation and bridges are such
devices, so every switch event of the 1.8 V cells and the level shifters
ran at steps of a few picoseconds. The whole-macro decks now set
``xtrtol=2`` in .control, which keeps the printed figures within the
simulator noise and takes about a quarter of the time points away (tran
bench at tt, ss_cold and ff_hot, core extracted, commit 6fd7055).
