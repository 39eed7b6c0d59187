Section failure: the macro's transient stops at power-down release
==================================================================

Seen in the spectrum bench at tt (schematic): with the repaired section, ngspice stops 0.42 us into the
search run with "Timestep too small ... trouble with node xdut.xagc.pdb", the moment the bias is enabled.
The first cut's netlists pass that moment. Whether a run stops there depends on small changes of the
section and on IB1: one run passed the 6 uA search and stopped in the 6.32 uA one.

What was tried. Taking the cccdta's large sink gates off the ITAIL pin did not help. Removing the servo's
fast-mode transmission gate let one run through both searches, but switching the fast sense copies by
their cascode gates instead, which leaves no floating node, stopped again at the same instant. The cause
is not found, and no bench setting was changed to hide it.

Where the 6 uA search ran through (section with the transmission gate, spectrum bench's first search,
40 us at tt), the macro oscillated at 0.95 MHz with outputs of 14.6 to 17.8 uA peak, not yet settled,
THD -21.1 dBc on the worst output, 4.7 degrees of phase error and 0.534 mA of supply current, as read by
the project's oscillator measurement on that record.
