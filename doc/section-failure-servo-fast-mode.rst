Section failure: the servo's fast mode runs into the rail during BIAS
=====================================================================

Seen in the macro (debug transients of the quadrature bench's deck, extracted core, IB1 = 9.4 uA, 90 us, see the
amplitude loop's note on the burst mode at ss). While HOLD is high, each z servo senses a tenth of each side
instead of a ninetieth and an eightieth, so that z settles within the BIAS state. During BIAS, though, the sections
are not in their small-signal state: at tt and ff the sine grows to 40 to 50 uA peak and clips, and at ss some
mismatch samples latch into a DC state of up to 20 uA on each output as the trim rises. The fast servo then
integrates the clipped or latched output difference, and both servo nodes reach VSS (0.05 to 0.2 V) before
release. At tt that is where the servo stays after release, since its operating point in the macro lies near that
rail anyway; at ss sample 2 (with the 7.5 uA preset) the outputs kept 6 to 8 uA of DC after release, the detector
read that DC as amplitude, and the sine decayed.

Fix. The macro ties the core's HOLD input low, so the servos run in their slow mode only and start from where
power-down leaves them. Of the same ss samples, 1, 2, 3 and 5 then settled (debug transients, each with the
amplitude loop's revised trim). The fast-mode switches stay in the drawn core, unused; the section benches always
ran with HOLD low.

Cost. The slow servo is still moving at the end of the record in some runs: the quadrature bench at tt (nominal,
extracted core, signoff sim, 25 December) gave 0.94% settling against 0.07% before, and several mismatch samples
at tt and ss settle by 1 to 5%. A servo that senses the pins' own copies through a divider that does not depend
on stack ratios, with its operating point inside its range in the macro, is the open fix (the section's note on
output DC).
