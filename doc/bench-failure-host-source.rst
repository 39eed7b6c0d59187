Bench failure: host bias sources off their current at the corners
=================================================================

The benches feed IB1 and IB2 from PMOS cascode sources that stand for the host's bias outputs. Those
sources were drawn with L = 0.15 um devices whose cascode left the output device at another drain voltage
than its diode. Into 0.6 V they gave 10.7 uA at tt, 9.8 uA at ss and 13.1 uA at ff for a 10 uA request,
and 6.5, 5.9 and 8.0 uA for 6 uA (scratch operating-point deck of the source alone, each corner).

The detector's set point follows IREF, which the bias tree copies from IB2 within 0.1% (biastree bench,
each corner), so the amplitude at ff came out 33.6% high (spectrum, ff, schematic) and the set-point rows
missed by the source's error. The bias tree was blamed for it in the detector's note on the reference
current.

Fix
---

Each bench's host source is now a wide-swing cascode of W = 20 um, L = 2 um devices whose cascode gate
comes from a diode of a fifth the width, so the diode and the output device see the same drain voltage.
It gives 10.00 uA at tt, ss and ff into 0.6 V and 1.0 V, and 2.00, 6.00 and 16.0 uA for those requests,
within 0.05% (the same scratch deck).
