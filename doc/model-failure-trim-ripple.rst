Model failure: the transistors run faster than the opened loop predicts
=======================================================================

The model bench fits each section's excess pole and gain to the opened core's phase and gain near its
180 degree frequency, and the model then reproduces that frequency to 0.3% (AC run of the opened core at
the model's IB1 and trim, tt, extracted). The running macro at the same IB1 oscillates 2.5 to 3% faster at
tt and about 5% faster at ss (model bench, tt and ss).

Cause. In the running macro the trim current carries a ripple at the oscillation frequency, 0.40 to
0.45 uA peak to peak on a mean of 3.4 uA (100 and 300 us debug transients of the model bench's macro deck,
tt, extracted core). Its source is the output DC of section 2 (0.24 to 0.35 uA of id at tt), which the
detector's sum of squares turns into a term at the oscillation frequency, because the DC of DP and DM has
opposite signs and does not cancel in pairs. With 200 pF on the two tail nodes, which removes the ripple
and leaves the mean trim at 3.43 uA, the same transient runs at 1.0099 MHz instead of 1.0305 MHz. The
frequency also drifts down with the slow z servos: 1.0348 MHz at 20 us, 1.0305 MHz at 90 us and
1.0257 MHz at 280 to 300 us (300 us debug transient, tt).

A model of the ripple's path from the tails to the next section's input, measured as an AC coupling on the
opened core, moved the model's frequency the other way (model_agreement attempt 3). The path by which the
ripple raises the frequency was not found, so the model does not contain it, and the row stays open at
3.04% at tt and about 5% at ss.
