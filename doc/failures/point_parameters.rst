Point decks at the wrong supply
===============================

The tc and line benches build one deck per point from the tran deck, with
the corner's header in front. The tran deck's own ``.param vdd=3.3
vddl=1.8`` came after the header's corner values, and ngspice keeps the
last definition, so tc ran at 3.3 V and VDDL 1.8 V at every corner and
line at VDDL 1.8 V. benches/points.py now leaves out the deck's own
assignments of any parameter that the header sets, as signoff does for
its own decks, and a test holds it. Rerun at ss_cold, 3.0 V (signoff sim
of the tc bench, commit 5dd3df8): 26.64 ppm/C against 26.65 before, as
the line figure of a few microvolts let expect.
