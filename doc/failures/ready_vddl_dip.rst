READY with VDDL missing
=======================

READY comes from a VDDL buffer, so with VDDL dipping to 0 on the running
macro nothing drives it: READY followed VDDL down to about 0.4 V and then
decayed through the buffer's leakage, 0.223 V at tt 5 us into the dip
against the 0.2 V row (supply_dip, signoff sim at commit d4d7026, with the
supply-order rows at all three corners again). Fix: MGR (1/0.5) in the
supply guard, gated by pd_guard like MGA on alive, holds READY at VSS
while the guard holds the macro (doc/supply_guard.rst).
