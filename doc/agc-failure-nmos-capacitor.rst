Amplitude loop failure: an NMOS integrating capacitor shorts the zero resistor
==============================================================================

Seen in the macro with C_agc tripled to about 90 pF as 32 NMOS of W = L = 20 um (gate on ERR, source and
drain on R_z's upper node, body at VSS) and R_z halved: the amplitude rang after each 5% step of the
reference with a period of about 13 us and overshot by 43.7, 46.4 and 34.3% at tt, ss and ff (agcstep
decks, each corner, extracted core, debug transients of 25 December). The same R_z with a 90 pF MIM
capacitor gave 6.9% at tt and 7.4% at ff.

Cause. The gate-to-channel capacitance was right (95 pF at ERR = 0.87 V, AC check of the device alone), but
an inverted channel also has its depletion capacitance to the substrate, about a third of the oxide
capacitance. That put some 30 pF from R_z's upper node to VSS, in parallel with R_z (84 kOhm), so above
about 60 kHz the zero resistor was shorted and the loop lost the phase that R_z gives it at crossover.
The body of a substrate NMOS can only be VSS, so that node cannot be moved.

Fix. C_agc is built of PMOS devices of W = L = 20 um in accumulation: gate on ERR, source, drain and n-well on
R_z's upper node. With the gate 0.3 to 1 V above the well the capacitance is 6.2 to 8.3 fF/um2 at tt, ss and ff
(AC check of the device alone), and what hangs on R_z's node is only the well's junction to the substrate, a
few pF, whose pole with R_z lies near 1 MHz. With 28 of them (about 90 pF) and the same R_z the loop gave 7.1,
8.3 and 5.6% (agcstep decks, each corner, extracted core, debug transients of 25 December). The cell keeps 19
of them (about 60 pF) with R_z units at L = 33 um, which wakes up faster (see agc_stability in the attempts).
