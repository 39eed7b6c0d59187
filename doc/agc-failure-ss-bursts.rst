Amplitude loop failure: burst mode at ss on the extracted core
==============================================================

Seen in every macro row at ss since the core is simulated from its layout: the spectrum bench found no tuning
slope, and the quadrature, wakeup and agcstep benches saw bursts near 0.45 MHz instead of the sine (whole run of
24 December, 22:19, extracted core).

How it was traced
-----------------

Debug transients: copies of the quadrature bench's deck (extracted core, IB1 = 9.4 uA, 10 MHz clock, 90 us) with
one change each and internal nodes saved, nominal at ss (1.62 V, -20 C, high R and C) unless a mismatch sample
(the tool's seed of that number) is named.

============================================= ==========================================================
run                                           result
============================================= ==========================================================
as built                                      bursts about every 2.2 us: ERR swings between 0.6 and
                                              1.2 V, the trims between zero and full; 50% settling
ERR held at 0.75 V, detector disconnected     a clean sine: 1.082 MHz, 26.3 uA, -37.7 dBc
ERR held at 0.80, 0.85 or 0.90 V              no oscillation
R_z two thirds, nothing else                  no bursts, but the sine starts only near 55 us
trim source 8.5 uA, nothing else              bursts as built
trim source 8.5 uA and R_z two thirds         sine: 1.098 MHz, 9.12 uA, -40.6 dBc, 1.98 deg, 0.14%;
                                              samples 1 to 6: three settle, one bursts, two barely start
and the preset diode twice as wide            samples 1 and 5 start but settle low (4.6 and 3.7 uA)
                                              beside DC on the outputs; sample 2 latches during BIAS and
                                              the servos' fast mode runs both servo nodes into VSS;
                                              agcstep 25.1% at tt
and the servos in their slow mode only        samples 1, 2, 3 and 5 settle (2.15, 1.41, 2.82, 2.33 deg),
                                              sample 4 latches during BIAS and gives no cycles;
                                              agcstep 2.3% at tt, 3.1% at ss and 19.97% at ff
the same with R_z whole                       sample 3 bursts
the same with R_z five sixths (kept)          samples 1, 2, 3 and 5 settle (3.08, 1.49, 3.78, 2.38 deg),
                                              sample 4 as above; nominal 2.58 deg, 2.10% settling;
                                              agcstep 2.4% at tt, 3.0% at ss and 16.6% at ff
============================================= ==========================================================

Cause
-----

At ss the extracted core needs a trim near the top of the old 6.5 uA range (ERR below about 0.78 V), and the
preset of 4.5 uA lay well below it. After release the integrator walked ERR down at a few mV/us until the sine
started; the sine then grew far past the target while the trim was still rising, the square-law detector read
the burst as a large amplitude, and its current through R_z threw ERR up by about half a volt at once, which cut
the trim to zero and stopped the oscillation. The cycle repeated about every 2.2 us. With ERR held, the core
itself gives a clean sine at ss, so the bursts belong to the amplitude loop.

Fix
---

- Each trim source is 8.5 uA instead of 6.5 uA (the quarter unit of W = 4 um is now W = 20 um), so the ss need
  lies inside the range.
- The preset diode is four times the trim device's width instead of twice (W = 8 um), for a preset trim of
  7.8 uA at each corner (agc bench), at the ss need, so the sine starts during BIAS.
- The three R_z units are L = 55 um instead of 66 um (about 167 kOhm at tt, agc bench), which ends the kick that
  threw the trim to zero.
- The core's HOLD input is tied low in the macro, so the z servos run in their slow mode only (see the section's
  note on the servo's fast mode).

agc bench after the change (schematic): margin 142.5, 121.0 and 150.7 mV at tt, ss and ff.

Still open
----------

The quadrature bench at ss with the kept circuit (20 samples, extracted core, signoff sim, 25 December) gives a
value for 14 of the 20 samples, against 10 before; one of the 14 still runs the bursts, and of the six without
a value five have too few whole cycles (6 to 39) and one none. Several of the samples that give a value are
still settling at the end of the record (up to 5%), and the phase spreads from 1.8 to 11.1 degrees, with DC on
the outputs that the slow servo is still removing. In the debug transients the samples without a sine had
latched during BIAS as the trim rose; that latch and the servo's accuracy (the section's note on output DC)
are the causes left.
