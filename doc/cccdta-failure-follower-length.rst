CCCDTA failure: level-shift length and the ss margin
====================================================

Seen at the section bench at ss, 1.62 V, -20 C (schematic): with the z followers at L = 0.25 um, and also
at 0.18 um, the transconductor pair went into triode (margin -230 mV) and the section's gain fell to 0.03.

Cause. The short-channel PMOS threshold rises steeply with length at ss and low temperature, and the pair's
drain sits only one PMOS diode drop under 1.62 V. The shift lifts the pair's sources into its drains.

Fix. The followers stay at L = 0.15 um and the tail device is widened. That leaves about 20 mV of margin
for the pair at ss and for the tail at ff with IB1 at 16 uA (section bench), short of the plan's 50 mV, and
the row stays open. Loads and copies twice as wide raised the ss margin to 54 mV and the ss THD from -16
to -29 dBc, but the output and detector copy ratios moved with them: the tt amplitude rose to 12% over
10 uA (spectrum, tt), so that change was not kept.
