Alive flag read high with a dead core
=====================================

The first start-up cell drove the alive flag from an inverter on the
comparator output. The comparator output swings only up to its tail node,
which sits at about 1.3 V at the fast corner and 125 C, so the inverter
never switched and the flag read high while the core was still dead.

The alive flag is now a common-source NMOS on the comparator output with a
weak L = 20 um PMOS load, which pulls low from a few hundred millivolts of
gate drive at every corner.
