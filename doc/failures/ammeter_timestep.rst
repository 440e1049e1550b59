Ammeters in the supply pins stopped the transient
=================================================

The first supply-current bench put a zero-volt source in series with the
VDDA pin of each block of a copy of the macro. Six of the 16 mismatch seeds
at tt stopped with a time step too small (6.25e-20 s) near clock edges, at
4.5 to 105 us, and one run with only these sources hung. The same seeds
ran through with the zero-volt sources in the mirror's leg outputs alone.
Each block now draws from a grounded source of its own at {vdd}, and the
bench's vdda source must be left with less than 1 nA. All 16 seeds then
run, and each seed's total matches the tran bench's idd_ua to 0.1 nA
(supply_current and tran benches, tt, 3.3 V, 27 C, commit bec27ce).
