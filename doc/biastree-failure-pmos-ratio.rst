Bias tree failure: pmos source ratios
=====================================

In the first cut, ITL1 and ITL2 came out 4% off their ratio at ss and ff in the biastree testbench (schematic), and IREF was 2.5% low at ss and 5% high at ff. After the mirror was cascoded, ITL1 and ITL2 were still 1.9 to 2.4% low at every corner while IREF was within 0.3%.

Cause
-----

The first cut used plain pmos mirrors with L = 0.5 um. The input diode sat at VDD − 1.0 V and the outputs at the receiving diodes, so the drain voltages differed by up to 0.55 V and channel-length modulation set the ratio. The remaining error came from the widths: the input had W = 20 um and each tail copy W = 36 um, which fall in different model bins of pfet_01v8, so the copy was not a scaled input.

Fix
---

The pmos sources are cascoded, with the cascode gate VCP taken from its own replica branch, and every bottom device is the same 4/1 um unit (0.4 uA). The input has five units, each tail nine and IREF 25. The ratios are now within 0.3% at tt, ss and ff.
