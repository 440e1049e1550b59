Co-simulation path with capitals
================================

In a clone whose path held a capital letter (/tmp/ci.w0Bw), every run of
the point runner benches/points.py (the tc and line benches and the model
bench's transient) lost its sequencer: ngspice lowercases a .model line,
the path of the Icarus image in it too, so d_cosim found no
/tmp/ci.w0bw/main/build/rtl/sequencer.vvp. Some runs then ended with the
co-simulator's count warning, which the runner reads as a failure, and two
hung in ngspice until signoff's time-out. The decks that signoff runs
itself were not affected, because signoff links the image into each run
folder under a name of its own. Earlier CI runs had paths in lower case.

Fix: the runner writes the project into a deck as the relative link
``project``, which it makes in each run folder, so no path in a .model
line depends on where the clone sits.
