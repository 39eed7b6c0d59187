CCCDTA failure: the transresistor's shift current left out of the z balance
===========================================================================

Seen in the first cut of the new z source (section bench, tt, schematic, hand-run deck): with Mpz at six
source units and a correction made of a fixed 0.75 uA source against a degenerated sink, the correction
node rose to 1.73 V and the residual DC of id was 288 nA. The operating point gave 17.44 uA from Mpz
against 17.47 uA of z copies, a balance within 0.2%, so the extra current came from elsewhere.

Cause. The transresistor's gate-shift replica of gate B has its source on z, so its 0.7 uA from IBR flows
into z. Together with the fixed source, z had about 1.9 uA more source than sink, beyond the correction's
range.

Fix. The fixed source is gone. The correction's sink carries the shift current at mid-range, which makes the
correction bipolar by about the shift current, and the preset replica is fed from IBQ, the copy of the same
IB2 current. The same bench then gave 1.3 nA at tt with the correction node at 0.74 to 0.87 V (section,
each corner, schematic, 25 December).
