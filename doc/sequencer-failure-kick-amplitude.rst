Sequencer bench failure: the kick read as a lost oscillation
============================================================

On the project's model the first sequencer bench gave 2 failures at each clock, both from the check of the new kick after a RUN timeout: ``kick_hold: amplitude 24.7 uA at the end of BIAS``, and then the kick scenario counted as not reached.

Cause
-----

The check required the amplitude at the end of that BIAS to be under 1 µA, as if holding the capacitors stopped every output current. In BIAS the model holds the first section's n node at the kick, and the loop carries that offset to the outputs as a DC current (d0 = -18.8 µA, 24.7 µA with d90). The same currents are held in the BIAS that follows a release from power-down, so the sequencer and the model were right and the check was not.

Fix
---

The bench writes the outputs' differential currents d0 and d90 in place of one amplitude. The check now compares them at the end of the BIAS after a timeout with their values at the end of the last BIAS after a release (within 1 µA), and requires that they swing by less than 1 µA over its last 32 clocks, so an oscillation that goes on through BIAS still fails. After the fix the bench gave no failure at 5, 10 and 20 MHz. The checker's tests hold a BIAS with another current, one that moves in its last quarter, and one that keeps the full amplitude.
