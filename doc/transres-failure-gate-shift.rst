Transresistor failure: gate shift below the threshold of the triode devices
===========================================================================

Seen in the section bench at tt (schematic): the z node's impedance was 230 kohm instead of about 15 kohm,
and the section gain at f90 was 11.9.

Cause. The two gates were shifted up from VR and z by PMOS followers of L = 0.15 um. Their Vsg of about
0.6 V at tt is below the threshold of the triode NMOS devices, whose sources sit on VR at 0.5 V and whose
threshold includes that body bias, so both devices were off.

Fix. Each gate is now the top of an NMOS replica diode whose source is on VR or on z. The shift then
carries the triode devices' own threshold and body effect, and the overdrive is set by the replica current
from IB2. RK is 27.0 kohm at tt, 25.9 kohm at ss and ff, and the gate stays 191 mV under VDD at ss
(transres, each corner).
