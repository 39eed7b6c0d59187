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

Not made yet. Closing the z offset before release (see the section's note on the z nodes at hold release)
removes the cause at start-up. Offsets that remain in RUN still enter the sum, so the detector inputs need
their DC removed, or AMP_OK needs a second condition that shows an oscillation is present.
