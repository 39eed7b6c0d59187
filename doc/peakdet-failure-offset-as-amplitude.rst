Detector failure: section offset read as amplitude
===================================================

Seen in the macro at tt (schematic). On the wakeup bench READY rose at 32.4 us with no oscillation
(wakeup, tt). In a 60 us debug transient built from the spectrum bench's first search deck, with the trial
agc preset of the amplitude loop's slow-preset note, AMP_OK was high from 22 to 32 us while i0 - i180 was
under 1 uA peak to peak, and section 2's z node was 28 to 35 mV below VR.

Cause
-----

A z offset unbalances the section's pair, so DP and DM carry equal and opposite DC currents. The square-law
sum takes d0² + d180² and d90² + d270² without removing DC, so an offset adds to the measured amplitude in the
same way as a sine of the same size. The error node then stays near the zero-trim end, and the window
comparator reports a settled amplitude.

Fix
---

The start-up cause is closed by the longer BIAS state and the error node's preset (see the section's note
on the z nodes at hold release): with both in place the oscillation is present at release and READY rose at
12.1 us at 10 MHz on the wakeup bench at tt. At 20 MHz, where BIAS is 3.2 us, READY rose at 6.8 us while
the amplitude was still passing through the window on its way to the target, and the outputs settled at
41.1 us (wakeup, tt, schematic). Offsets that remain in RUN still enter the sum, by the square of their ratio
to the amplitude, so a 10% DC offset on a detector input moves the reading by 1%. AMP_OK still has no
condition of its own that shows an oscillation is present.
