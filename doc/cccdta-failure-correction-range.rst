CCCDTA failure: the z correction runs out of range under mismatch
==================================================================

Seen in the quadrature bench at ss with 20 mismatch samples (schematic core, 25 December): one sample gave
no value and six settled 24 to 50% away from the 10 uA target, with up to 4.4 uA of DC on the pins. In a
debug transient of sample 10 (the bench's deck with the correction nodes saved) S2 fell through the whole
record, from 0.70 V to 0.25 V, and the DC on OUT90 and OUT270 stayed at -3 and +4.7 uA.

Cause. DC operating points of the closed ring (both sections, the bias tree and the trim held at its
nominal value, ss, 20 seeds) put S2 at its low end (0.08 to 0.26 V, the sink off) in 7 of 20 samples, so the
correction needed more than the 0.7 uA that it can source. Section 2's correction must cover the sum of
both sections' errors, because section 1's DC reaches it through the non-inverted path. With a fixed
1.5 uA source added and a 100 kohm degeneration, the same 20 operating points all kept both correction
nodes between 0.77 and 1.11 V, so about +-1.6 uA of range is needed.

Range and loop gain are tied by the integrator: the range is the correction's transconductance times the
swing that S may take (about 0.45 to 1.25 V, set by the sense copy's cascodes), and the unity gain, which
must stay near f_low/50, is that transconductance over the integrator's capacitance. The attempts and their
figures are in the attempts record (amplitude_mismatch on the circuit of the drawn core's review).

Open. A wider range needs a larger integrator capacitance, a wider swing on S (an integrator with its own
amplifier, whose input also holds the sense copy at P's voltage), or a smaller balance error to correct.
