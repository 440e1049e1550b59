Startup bench too short after the supply guard
==============================================

With the supply guard in the macro, the wake after the VDDA ramp starts
only 5 to 15 us after VDDA is good. In the CI run at commit 62a5e07 the
startup bench, which ran to 140 us, then had no third whole auto-zero
period after the wake at tt, -40 C and at ss_cold, 27 and 125 C, and its
post failed. Fix: the bench runs to 180 us (commit d22bfc0).
