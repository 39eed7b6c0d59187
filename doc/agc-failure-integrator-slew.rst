Amplitude loop failure: integrator slew and wind-up
===================================================

Seen in the macro at tt (schematic): the amplitude settled at twice the target and stayed there for more
than 50 us, with the control voltage almost still.

Cause. The integrator was a weak-inversion pair on a 0.14 uA tail driving 10 pF, so it could move the
control voltage by at most about 1.5 mV/us. During the growth from the start-up kick it wound the trim
up, and the correction of about 80 mV then took far longer than the 50 us wake-up budget.

Fix. Each side of the integrator's pair now has its own 1 uA tail, and long PMOS devices in triode between
the two sources degenerate the pair, so the linear input range grows to several volts and the integrator
no longer slews. A first try with 0.6 Mohm of degeneration and a shorter zero resistor rang at about
250 kHz. The second, 1.8 Mohm, settled about 25 us after release (schematic, tt). The kept version has
3.6 Mohm (two devices in series), which halves the transconductance to about 0.55 uS and gave 0.99%
overshoot for a 5% step of the reference (agcstep, tt). Its tails have no saturation margin at ss (agc
bench, ss). A version with 0.3 uA tails and shorter input devices had 39 mV of margin there, but its
output could not reach the trim that ss needs, and the macro did not oscillate at ss (spectrum, ss); it
was not kept.
