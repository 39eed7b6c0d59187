Amplitude loop failure: integrator slew and wind-up
===================================================

Seen in the macro at tt (schematic): the amplitude settled at twice the target and stayed there for more
than 50 us, with the control voltage almost still.

Cause. The integrator was a weak-inversion pair on a 0.14 uA tail driving 10 pF, so it could move the
control voltage by at most about 1.5 mV/us. During the growth from the start-up kick it wound the trim
up, and the correction of about 80 mV then took far longer than the 50 us wake-up budget.

Fix. Each side of the integrator's pair now has its own 1 uA tail, and a long PMOS in triode between the
two sources (about 1.8 Mohm) degenerates the pair. Its transconductance stays near 1 uS, so the crossover
and the zero are where they were, while the linear input range grows to about a volt, so the integrator
no longer slews. The loop settles about 25 us after release (schematic, tt). A first try with 0.6 Mohm
of degeneration and a shorter zero resistor rang at about 250 kHz; the values above were the second try.
