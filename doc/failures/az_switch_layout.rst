Auto-zero switch layout first cuts
==================================

- The kit's device procedures reset the box to the origin before drawing,
  so every device landed on the same spot and the first layout held one
  capacitor and one transistor. Each device is now drawn once in a cell of
  its own and placed by its origin.
- The eight switches first shared their guard-ring walls on a 2.13 um
  pitch. The thick-oxide implants of neighbours were then 0.68 um apart,
  under the 0.7 um of hvntm.2. The switches now sit on a 3.5 um pitch with
  their rings joined on local interconnect.
- The plate line in the middle gap of the array came 1.12 um from the
  metal-insulator-metal layer of the next column, under the 1.34 um of
  capm.11. The column pitch went from 31.5 to 32.5 um.
- Magic loads a cell saved by an earlier run and draws on top of it, which
  doubled every shape on the second build. The script deletes the old
  cells first.
