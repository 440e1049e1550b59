vbg hold as a second operating point
====================================

The start-up's first hold of vbg (MVC) was gated by the NOR of wake and
alive, so that it held vbg at VSS from power-down until the wake zero. With
wake low, as in every fixed-phase deck, that gate has two operating
points: alive high with vbg free, and alive low with vbg held at VSS, in
which the comparator keeps alive low. The stab, psrr and noise decks and
the model's core_dc deck found the second at ss_cold, -40 C (vbg 9 mV,
V(A) - V(B) of -23 mV, alive 7 mV, ``signoff sim`` at commit 1ecb443), and
their operating-point checks failed; a nodeset on alive did not move them
out of it.

Fix: MVC is gated by pd alone. The buffer leaves power-down a cycle before
the core, so its kick on vbg comes while pd still holds vbg. The tran and
startup figures did not move (wake 16.48 us at ss, 3.0 V, 125 C; tap peak
1.345 V at ff, 3.6 V, -40 C; VREF dip -0.134 V there), and the four decks
converge at tt, ss_cold and ff_hot (commit of this note).
