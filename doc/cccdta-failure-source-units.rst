CCCDTA failure: the z source's unit width moves the balance of the drawn core
============================================================================

Seen in the pindc bench on the extracted core (tt, 25 December). With Mpz drawn as six W = 32 um units
while Mpr and the fold sources are drawn as W = 16 um units, both correction nodes sat at 0.50 to 0.58 V at
IB1 = 9.4 and 16 uA, near the end where the sink turns off, against 0.82 to 0.93 V on the schematic. With
Mpz drawn as twelve W = 16 um units (and nf in the schematic to match), they moved to 1.03 V at 9.4 uA and
to the top, 1.62 V, at 16 uA, and the pin DC at 16 uA rose to -1.28 uA.

Cause. With the same unit everywhere the PMOS side is exact, and what is left is the z copies' channel-length
modulation: they work at z, about 0.5 V, while their diodes sit at their own Vgs, 0.55 to 0.65 V, which
grows with IB1. The copies then sink 1 to 3% less than 6 Iq, which the correction must sink on top of the
shift current. The W = 32 um unit happens to give about the same amount the other way.

Fix, partly. The core keeps the six W = 32 um units, with which both correction nodes stay inside their
range at every corner and IB1 on the drawn core, 0.43 to 0.85 V, though near the sink's end at 16 uA
(pin_dc met at every corner, pindc, extracted core, whole run of 25 December, 11:10). A balance that holds
by construction needs the z copies at their diodes' Vds, which the plan's replica of the zero-signal diodes at z's own level
would give; it was not built in this revision. The attempt with the W = 16 um units, with the integrator
doubled and the degeneration halved, is in the attempts record.
