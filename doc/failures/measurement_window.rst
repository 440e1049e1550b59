Measurement window after a slow wake-up
=======================================

The tran figures are taken over the auto-zero period that opens at the
third rising edge of S4. With a first amplify phase of 27 cycles that
period opened about 75 us after PD release, and at the slow process and
27 C, where the first amplify phase began 14 us after release, it did not
end inside the 110 us run. The post script then found only three edges and
failed.

The window was moved to the second period for one set of runs, which then
held the correction step of the first periodic zero (see the note on the
wake-up zero) and gave up to 3.3 mV of ripple at ff_hot. It is back on the
third period, which now opens 45 cycles after the first amplify phase
because of the short settling phase, and ends inside the run at every
corner and temperature tried.
