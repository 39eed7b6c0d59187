Section failure: z nodes off VR at hold release
===============================================

Seen in the macro at tt (schematic, 60 us debug transients built from the spectrum bench's first search
deck, IB1 = 6 uA, 10 MHz clock), with the trial preset and trim switches of the amplitude loop's
slow-preset note in place. Without them the pattern is the same, with z2 50 to 110 mV below VR just after
release. While
HOLD is high both sections flip between saturated states about once a microsecond. z1 sits 370 mV above VR
and then 92 mV below it, and z2 reaches 530 mV above VR. At release z2 is 60 to 80 mV below VR, and the
servo's slow mode brings it back by about 0.5 mV/us (42 mV below VR at 12 us, 16 mV at 60 us).

Through the pair, that offset puts a DC current on DP and DM of section 2. The square-law detector adds its
square to the amplitude, so the error node stays near the zero-trim end, the oscillation decays to under
1 uA peak to peak of i0 - i180, and AMP_OK rises between 20 and 30 us with no oscillation.

Cause
-----

The n nodes start from VSS after power-down. In the same transient n1 rises at about 0.4 V/us and reaches
0.55 V 1.4 us after BIAS begins, and the loop runs through that ramp with both pairs switched. The z nodes
then swing back through VR as the sections recover, and the last swing is still under way when HOLD falls,
3.2 us after BIAS begins at 10 MHz.
The wakeup bench at tt agrees. With the 5 MHz clock, whose BIAS state lasts 6.4 us, the macro settled
37.4 us after release, while with the 10 MHz and 20 MHz clocks the oscillation died after release.

The servo's fast mode does not limit the settling. With its fast-mode copy devices four times wider (MSF1,
MSFC1, MSFC4 and MSF4 at W = 40 um, in a scratch netlist of the same transient), the servo node swung
between 0.4 and 1.5 V during BIAS while z1 stayed 92 mV below VR, and z2 was still 36 mV below VR 12 us
after release. That change was not kept.

Fix
---

The BIAS state now lasts 64 clocks, 6.4 us at 10 MHz, so the n nodes are charged about 2.5 us after
BIAS begins and the servo's fast mode then has about 4 us on a loop whose gain starts at the preset, because
the error node no longer starts from VSS (see the amplitude loop's note on the slow preset). In a 100 us
transient of the macro at tt (schematic, IB1 = 6 uA, 10 MHz clock) the oscillation started during BIAS, the
sections left saturation 2.6 us after BIAS began, and the amplitude settled within 25 us of release. At
20 MHz the BIAS state is again 3.2 us, and the wakeup bench gave 41.1 us there against 16.2 us at 10 MHz
(wakeup, tt, schematic). A pre-charge of the n nodes would shorten that case and is not built.
