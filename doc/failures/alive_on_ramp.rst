alive on a fast VDDA ramp
=========================

On the 1 us VDDA ramp at ss, -40 C, the start-up's alive followed VDDA
through its PMOS load to 0.85 V for 38 ns at 1.3 V of VDDA, above the
down-shifter's threshold, before the level shifters had set pd_a and the
start-up's own pull-down could act. The sequencer was held in reset
throughout, but alive read high. The supply guard now also pulls alive to
VSS while it holds the macro (MGA, 4/0.5), from about 1 V of VDDA: alive
stays below 0.73 V on that ramp (ramp_1us bench, signoff sim at ss_cold,
schematic of the undrawn cells, core extracted).
