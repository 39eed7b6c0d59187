Amplitude loop failure: slow preset and trims live during hold
==============================================================

Seen in the macro at tt (schematic, 40 us debug transient built from the spectrum bench's first search deck,
IB1 = 6 uA, 10 MHz clock): the error node rose from 0 V to only 0.44 V by the end of BIAS, against a preset of
0.83 V. The trims therefore sat near their maximum of 6.5 uA, both sections ran with tails near 1.6 times
nominal, and i0 - i180 swung up to 221 uA peak to peak while HOLD was high. After release the integrator drove
the error node to 0.92 V, where the trim is zero, and the oscillation died within 15 us.

Cause
-----

The preset was one 2 uA unit into a diode, and it had to charge the 30 pF C_agc from 0 V after power-down.
About 25 pC at 2 uA takes 12 us, four times the BIAS state at 10 MHz. The trims were also connected
during HOLD, so the loop gain during BIAS followed whatever the error node held.

Fix
---

A faster preset was tried and withdrawn. The preset branch carried 16 uA (one W = 128 um, L = 2.5 um device
on VBP, through a switch that conducts only while HOLD is high) into a diode 4.5 times the trim device's
width, for a preset trim of 2.9 uA. Each trim output had an NMOS switch that opened while HOLD was high, so
that the error node's charging could not raise the loop gain during BIAS.

In the same transient the error node started to rise when VBP appeared, about 1.2 us after PD fell, and
was at 0.74 V at release against about 0.82 V for the preset, so the trim still started near 4.5 uA. The
swing during BIAS fell from 221 to 118 uA peak to peak but did not stop, and the oscillation still died
after release (see the section's note on the z nodes at hold release). The agc bench at tt then gave a
saturation margin of -99.9 mV, because it takes the preset source's margin with HOLD low, where the switch
has cut the source off, and a preset trim of 7.18 uA that was not explained before the change was
withdrawn.

The cell now holds ERR at VDD in power-down, where the trim is zero, through a PMOS driven from an inverted PD,
so the loop gain is low while the bias starts. The preset branch is four trim units (8 uA, one W = 64 um,
L = 2.5 um device on VBP) into a diode of twice the trim device's width, which gives the same 2.5 uA preset
trim and pulls ERR down from VDD within the BIAS state. In a 100 us transient of the macro at tt (schematic,
IB1 = 6 uA, 10 MHz clock, BIAS of 64 clocks) ERR was at 0.819 V at release against 0.834 V for the nominal
trim, the amplitude settled within 25 us, and the wakeup bench gave 16.2 us at 10 MHz, 16.8 us at 5 MHz and
41.1 us at 20 MHz (wakeup, tt, schematic). The agc bench gave a margin of 141 mV (agc, tt, schematic).
