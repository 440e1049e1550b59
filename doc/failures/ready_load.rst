READY without its next stage
============================

The wake-up plot drawn from the CI run at commit 043e16d showed READY
going to -0.32 V for about 30 ps at ss_cold just before it rose: the
macro benches left the READY pin unloaded, so the 200 ps input edge of its
output buffer (sky130_fd_sc_hd__buf_2) coupled through the output stage's
gate-drain capacitance straight onto the pin. No row reads that part of
READY. The whole-macro benches now load READY with 10 fF, a logic input and
about 50 um of route, as the sequencer's co-simulation bench already did:
the undershoot is 72 mV and every tran figure at ss_cold, -40 C, 3.0 V
moves by less than 0.1 % (tran deck from that run's netlists, one
thread).
