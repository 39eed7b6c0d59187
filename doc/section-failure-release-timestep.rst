Section failure: the macro's transient stops at power-down release
==================================================================

Seen in the spectrum bench at tt (schematic): with the repaired section, ngspice stopped 0.42 us into the
search runs with "Timestep too small ... trouble with node xdut.xagc.pdb", the moment the bias is enabled
and HOLD rises. The first cut's netlists passed that moment. Whether a run stopped there depended on small
changes of the section and on IB1.

Cause. Taking the cccdta's large sink gates off the ITAIL pin did not help, while removing the servo's
fast-mode switch let the runs through. The switch's HOLD inverter was a minimum device of L = 0.5 um whose
sharp edge coincides with the release.

Fix. The inverter is drawn at L = 2 um, and the fast sense copies are switched by their cascode gates, so
no node floats while HOLD is low. The spectrum bench then runs through both searches and the 100 us record
(spectrum, tt, schematic): IB1 = 6.42 uA, 0.9995 MHz, outputs 11.6 to 12.7 uA peak (amplitude error
26.9%), THD -27.7 dBc on the worst output, 2.83 degrees of phase error and 0.523 mA of supply current.
The amplitude and THD are open, see the pending list.
