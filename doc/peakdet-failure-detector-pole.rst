Peak detector too slow
======================

The first detector held each peak on 4 pF with a 20 nA droop. The source follower that tops up the hold capacitor runs
in weak inversion, so for a small change of amplitude its extra charge current is only the droop current times
ΔV/(n·U_T). The detector's small-signal time constant is therefore C·n·U_T/I_droop, about 7 µs, and the peakdet
bench at tt settled 6.5 µs after a 10 % step, against a pole of three times the loop crossover (0.5 µs).

The hold capacitor was reduced to 0.72 pF and the droop raised to two 30 nA units, which gives 0.8 to 0.9 µs to 90 %
at every corner. The droop ripple of each held value grows to about twice n·U_T, but the four phases cancel it in the
mean except at 4f, where the peakdet bench measures 1.5 % of the amplitude peak to peak.
