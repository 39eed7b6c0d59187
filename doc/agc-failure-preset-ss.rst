Amplitude loop failure: preset below the ss need, and a burst mode after release
================================================================================

Seen in the macro at ss (1.62 V, -20 C, high R and C; schematic, 30 to 100 us debug transients built from
the spectrum bench's search deck, IB1 = 7 uA, 10 MHz clock, R_z units at L = 66 um, preset of four trim
units). The spectrum bench at ss gave no value.

What the transients showed
--------------------------

- During BIAS the outputs burst: i0 - i180 reached 52 uA peak to peak while HOLD was high. The burst is
  not the sine growing at the preset gain: with the sections' HOLD input tied low (no fast servo mode) it
  was the same, and with ERR forced to 0.85, 0.95 or 1.05 V the sine decayed after release at every value.
- After release the loop settled in neither state. With ERR free, the outputs ran a relaxation mode of
  about 1.1 us period: all four outputs rose together by about 10 uA, then swung by up to +-45 uA, then
  decayed together to -0.5 uA. The square-law detector read each burst as a large amplitude and its
  current through R_z threw ERR between 0.66 and 1.24 V, so the trim went to zero and back once a burst.
  In a 100 us transient the bursts lasted to the end (78.5 uA peak to peak of i0 - i180, none of the
  settled sine).
- With the zero resistor at L = 22 um the bursts stopped after release, but the sine also decayed, since
  its small-signal gain at the preset was below one at ss, and returned only near 28 us, when the
  integrator had walked ERR down to 0.77 V at about 4.5 mV/us.

Cause
-----

The preset trim (2.5 uA, four units into a diode of twice the trim device's width) was chosen at tt. At ss
the section gain at the nominal tail is lower, and the sine needs ERR near 0.77 V, a trim of about 4.5 uA.
At release the loop therefore started below unity gain for the sine, so the integrator's slow walk from
zero amplitude, or the bursts it met on the way, set the settling.

Fix
---

The preset branch is now two trim units (4 uA, one W = 32 um, L = 2.5 um device on VBP) into the same diode,
for a preset trim of about 4.5 uA, at or above the ss need. The loop now starts above unity gain at every
corner, and at tt and ff the overshoot during BIAS is pulled down by the integrator after release.
Debug transients of the macro (schematic, 60 us, 10 MHz clock), i0 - i180 peak to peak at the end, 40 uA
being the target:

========================= ============ ================= =======================
run                       end (uA pp)  ERR at the end    READY
========================= ============ ================= =======================
ss, IB1 = 7 uA            37.2         0.82 V            near 20 us
tt, IB1 = 7 uA            39.2         0.81 V            near 24 us
ff, IB1 = 7 uA            39.2         0.80 V            near 30 us
ss, IB1 = 16 uA           33.0         0.77 V            near 36 us
ff, IB1 = 16 uA           38.4         0.74 V            near 24 us
========================= ============ ================= =======================

A preset of about 5 uA (W = 24 um) gave the same ends within 0.3 uA. The bursts remain at IB1 = 2 uA: at
ss and at tt (100 us transients, same preset) the outputs run the relaxation mode to the end of the record,
with 78.5 and 53.5 uA peak to peak, so the low end of the tuning range is still open (see tune_low in the
attempts).

Still open on the extracted core
--------------------------------

With the core simulated from its layout (every macro row since), ss falls back into the relaxation mode: the
spectrum bench's search runs at IB1 = 8 and 12 uA gave 0.39 and 0.38 MHz, the frequency of the bursts, where
the sine would lie near 0.75 and 1.1 MHz (spectrum, ss, extracted core), and the 20 quadrature samples at ss
at IB1 = 6 uA gave no settled sine (quadrature, ss, extracted core). tt and ff settle (spectrum, extracted
core: 3.98% and 4.30% amplitude error). The extracted core adds about 1.3 pF of wiring on each n node and
lowers the frequency by about 15% at ss, which moves the loop toward the low-IB1 condition where the mode
appears at every corner. The mode itself is not understood yet: it survives with the trim at zero, so it is
not held by the amplitude loop's gain, and its common-mode step on all four outputs points at the sections'
bias or the n-node kick rather than at the sine's loop. The next runs to make are the ss transient with the
kick of the n nodes removed and with the servo's fast mode held off, each on the extracted core.
