Error amplifier first cuts
==========================

- The tail mirror used fingers of unequal width and its ratio was off.
  Every mirror now uses equal finger widths.
- The output mirror gave a systematic offset, from its drain voltage
  mismatch and from substrate current at L = 2 um. The mirror now runs in
  a matched condition on longer devices.
- The gain was short of 66 dB at the fast corner and 125 C. The cascodes
  are now regulated by native-device boosters.
- The zeroing phase margin was first taken with the loop broken at inn
  alone, which missed the return path through C_os and A. It is now taken
  on the difference of both inputs.
- Half-size switch dummies left too much charge, because a 5 ns edge does
  not split the channel charge equally. The sizes now used come from the
  whole macro (see the handover note).
