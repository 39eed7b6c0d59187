Power-down control failure: the presets sit above the sections' own n-node level
================================================================================

In the first voltage preset, C1 and C2 were held during BIAS at the drain of four Ms units (nfet W = 40 um, L = 1 um) fed IB1/2 each, C1's four at 5/4 of that current. In the wakeup deck at tt (extracted core, 9.4 uA into IB1) OUT0 and OUT180 sat at -30 and +30 uA for the whole of BIAS, and the C1 replica stood only 2.6 mV above the C2 replica instead of about 8 mV.

Cause
-----

The replicas stood at 0.552 to 0.554 V, while the sections, once released, settle their n nodes at 0.5445 to 0.5457 V (debug transient of the wakeup deck, tt). Holding both nodes 8 to 9 mV above the sections' own level forces about 1 uA into each n input through Rn, and the loop turns that into 2 to 3 uA of id, ten times that at the pins. The sections also load the replicas, whose output resistance is about 1.9 kohm against the 8 kohm of Rn, so most of the intended C1-to-C2 difference is lost.

Fix, in part
------------

Each preset is now a replica of the section's whole n-side input loop built from its own units (Mpr 32/2 diode, Mpbn 32/2, the Md2 and Md1 stack, Mpfn 64/2, the Mf follower, Ms and the fold), and C1's replica receives IB1/4 more through a 16/2 copy. The pdctl bench gives a kick of 6.7 mV at tt, 5.9 mV at ss and 7.8 mV at ff. In the macro the full replica still stands about 6 mV above the sections' released level, so OUT0 carries -25 to -23 uA through BIAS at tt. The remaining offset was not traced to its source. The likeliest is the DC that the previous section's XP and XN copies carry into each n node in the macro (the drawn core's G1 finding), which the replica does not see; a section bench with the replica beside it would settle this. Until then wake_peak is missed, and the replicas were not trimmed to the present core, because that would set the operating point by the core's error rather than by construction.
