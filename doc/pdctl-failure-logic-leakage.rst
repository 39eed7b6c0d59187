Power-down control failure: logic leakage at the fast corner
============================================================

The first cut of the power-down control drew 971 nA from its supply with PD high in the pdctl testbench at ff, 1.98 V, 85 C (schematic), against 3.3 nA at tt. That alone is half of the macro's 2 uA power-down limit.

Cause
-----

Every logic gate used the minimum channel length of 0.15 um. The short nfet_01v8 and pfet_01v8 leak several tens of nA per um of width in subthreshold at ff and 85 C, and about 25 um of channel is off in every state, most of it in the two pin drivers.

Fix
---

All logic devices use L = 0.35 um, and the pin drivers were widened to 5/12 um to keep their edges into 1 pF near 2 ns. The same run at ff now gives 0.14 nA.
