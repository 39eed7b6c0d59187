Bench failure: continuous phase starting on the wrong side of 180 degrees
=========================================================================

The first 20 samples of the core bench at ss gave four phase errors near 175 degrees, at a frequency near
7 MHz.

Cause. Each section's response is close to -1 at the low end of the sweep, and ngspice's ``cph`` starts from
the principal value of the first point. Under mismatch that point fell on either side of 180 degrees, so one
section's shift was read 360 degrees high and the two shifts added to 180 degrees only far above the
allpass frequency.

Fix. Both shifts are brought into 0 to 360 degrees at the first point before the crossing is searched. The
four samples then read 1.7 to 11.2 degrees at 0.70 to 0.85 MHz (core bench, ss, extracted core).
