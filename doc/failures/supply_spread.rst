Supply current spread by the nbias diode
========================================

Over the 16 seeds of CI at tt, 3.3 V, 27 C the supply current was 36.96 uA
with a sigma of 1.20 uA, so its mean plus 3 sigma was 40.57 uA against the
specification's 40 uA. The supply_current bench put 0.73 uA of that sigma
in the error amplifier and 0.69 uA in the buffer, correlated, and 0.03 uA
or less in any mirror leg. Both blocks copy nbias through 1/4 NMOS devices
from the diode MBN of the same size. MBN and the buffer's copy are now
4/16, and the master leg has three units with a 48 kOhm source resistor in
place of four with 36 kOhm: 33.34 uA mean, 0.73 uA sigma, 35.51 uA mean
plus 3 sigma (supply_current bench, tt, 16 seeds, commit 29d8b33, core
extracted).
