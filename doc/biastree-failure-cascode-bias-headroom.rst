Bias tree failure: pmos cascode bias at the slow corner
=======================================================

With the pmos cascodes added, the biastree testbench at ss, 1.62 V, −20 C (schematic) reported a worst saturation margin of −45 mV, on the nmos cascode that sinks the VCP bias current. VCP sat at 0.17 V.

Cause
-----

VCP is one pmos diode (the cascode replica) above a long pmos that sets the drain voltage of the source units. With the replica at L = 0.5 um and the long device at W = 0.5 um, L = 4 um, the two dropped 1.45 V of the 1.62 V supply, leaving the nmos sink in triode.

Fix
---

The pmos cascodes and their replica use L = 0.25 um, and the long device was widened to W = 3 um, so that it drops 0.28 to 0.39 V over the corners. VCP is now 0.35 V at ss and the worst margin is 103 mV at tt and ss and 101 mV at ff.
