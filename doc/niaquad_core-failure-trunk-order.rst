Layout failure: trunks in name order
====================================

The first core drawn for the redesigned cccdta passed DRC and LVS but gave 0.106 to 3.096 degrees over the
20 samples at ss, three over the specification's 3 degrees (samples 1, 16 and 19), at 1.12 to 1.18 MHz
(whole run of the core's configuration, ss, extracted). Without mismatch it gave 0.88 degrees against 0.13
for the schematic (core bench, ss), and 18 of the 20 samples had section 2's shift the larger.

Cause. The script placed the trunks in the alphabetical order of their nets, so that each net of one
section stood beside nets of the other. With every capacitance between the two sections' nets left out of
the extracted netlist the bench read 0.66 degrees, with every coupling capacitance left out 0.41, and with
no capacitance 0.14 (core bench, ss, no mismatch, edited copies of the extracted netlist). No single net
carried the error: leaving out the capacitance of the p inputs, of the fold nodes or of the bank gates of
both sections took 0.13 to 0.21 degree each.

Fix. The trunks stand in mirror order, section 1's nets first, then the shared nets, then section 2's in
reverse order, each pair of neighbours divided by a VSS shield as before. No trunk runs beside the other
section's, and each net has the same neighbours in both sections. The error without mismatch fell to 0.40
degrees, now with section 1's shift the larger, and the 20 samples gave 0.072 to 2.10 degrees, all within
3 (whole run of the core's configuration, ss, extracted). Trunks in pairs, each net beside its counterpart
in the other section with the pairs in turn AB and BA, gave 0.78 degrees (core bench, ss, no mismatch,
extracted) and were not kept.
