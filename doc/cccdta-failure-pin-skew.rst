CCCDTA failure: the output pins turned against each other
=========================================================

Seen in the macro's spectrum at tt (schematic): 2.83 degrees of quadrature error with no mismatch, and a
THD of -27.7 dBc on the worst output. The section bench at tt read 2.25 degrees between OUTA and the
inverted OUTB at 1 MHz (1.25 at ss, 2.98 at ff), and the cccdta bench read a second harmonic of -29.8 dBc
on OUTA. The macro's outputs alternate between the two sections' OUTA and OUTB, so the skew of one section
shows up directly as quadrature error.

Cause. Each pin was ten times one side of the bank. The pair is driven from z alone, so the capacitance of
the driven side's source node and the pair's even harmonics appear as a common-mode part of the two drain
currents, and a single-ended copy carries it. Besides, the servo senses side 1 on nine PMOS bank units and
side 2 on eight NMOS bank units. The side 1 PMOS diode and the side 2 NMOS diode each carried about
100 um2 of extra gate, so the two sides of every output had different delays.

Fix. Each pin is five units of its own side less five NMOS units of the other side, like XP, XN, DP and
DM, so the common-mode part cancels. The two unloaded diodes carry dummies of the same gate area tied to
their rails. The section bench then reads 0.66 degrees at tt, 0.78 at ss and 0.94 at ff, and the cccdta
bench reads -36.2 dBc of second harmonic at tt. Both benches now print the pin skew.
