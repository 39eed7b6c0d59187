CCCDTA failure: copies of another width or finger off their ratio
=================================================================

Seen in the cccdta bench at tt (schematic): the pin copy, drawn as one W = 200 um finger against a bank
diode of W = 20 um, gave 9.61 times the diode current instead of 10, and half-unit copies of W = 5 um
against W = 10 um units came out 17% high.

Cause. The kit's PFET model is not scaled by width alone. A wide single finger and a narrow one have other
effective thresholds than the W = 10 to 20 um units at L = 1 um.

Fix. Every copy in the bank is drawn in whole units of W = 10 um or fingers of 20 um: the pin copy is ten
fingers of 20 um, the half copies one unit against a two-unit diode. The pins are then within 0.1% of ten
(cccdta, tt, ss and ff).
