Unnamed latch nodes in the redrawn level shifter
================================================

In the first hand-drawn level shifter the drains of the latch were joined to
their pull-downs by wires only, while the output inverters and the wire-load
capacitors reached node and node_b by labels. xschem named the drain nets
net1 and net2, so the inverters and the 2 fF loads sat on separate nets and
the latch drove nothing. The down-shifter had the same slip on in_b.

The fix is a label on the wire of every named net, and the built netlist of
each redrawn cell was read device by device against the generated one it
replaces. In the supply guard a label placed twice on one point stopped the
netlister with an overlapped-instance error, seen only in xschem's log
(``-l``), because the Makefile discards its output.
