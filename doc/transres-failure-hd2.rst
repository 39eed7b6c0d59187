Transresistor failure: second harmonic of the triode device
===========================================================

Seen at the section bench (schematic, tt): with a 1 uA drive the z voltage carried 4.4% of second harmonic,
and the closed loop gave -18 to -22 dBc on the second section's outputs.

Cause. A triode NMOS conducts K((Vgs - Vt) Vds - (1 + d) Vds^2 / 2). With 45 mV at z against an overdrive
of a few hundred millivolts the quadratic term is several percent, and the allpass loop does not filter
harmonics.

Fix. The gate is driven at about 0.7 of the z swing by a 200 fF MIM capacitor against the gate's own
capacitance, with its DC taken from the replica through several megohms. With the gate at half the drain
swing plus the body-effect share, the quadratic term cancels. The coupling ratio was chosen by sweeping the
two capacitors: the section's output HD2 fell from -27 dBc to -40 to -46 dBc (schematic, tt).
