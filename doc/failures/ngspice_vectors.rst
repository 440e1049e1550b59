Post-processing traps in ngspice output
=======================================

Four bench faults came from how ngspice reads decks and writes results:

- wrdata repeats a time point at every breakpoint, which broke
  interpolation. The reader now drops repeated times and fails on time
  that runs backwards.
- Vectors made by .noise live in their own plots and lose their names when
  the plot changes. The noise deck keeps each figure in a variable
  (set name = $&vector) before it leaves the plot.
- The phase of a loop gain read from cph can start at an offset of 360
  degrees. The phase margin is folded into the range of -180 to 180 degrees.
- ngspice warns about a malformed instance line (a resistor without a
  value, say), drops it and runs on. The point runner treats that warning,
  like any error line, as a failed run.
