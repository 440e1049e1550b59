Second transient in one ngspice process
=======================================

The temperature and line decks first looped over their points with one
transient each in a single ngspice process. The second transient found
the co-simulator with no inputs and no outputs (mismatched XSPICE and
co-simulator port counts of 3/0 and 6/0), because Icarus is loaded only
once into a process, so the sequencer never ran and the run gave no figure.

Each point now runs in its own ngspice process (benches/points.py), with
the corner's models and cells from signoff, and the post script takes the
figure over the points.
