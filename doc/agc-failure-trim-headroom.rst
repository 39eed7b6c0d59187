Trim level shift runs out of range at ff
========================================

The first trim stage drove two PMOS trim devices from the error node through an NMOS source follower. At ff, 1.98 V,
85 C the nominal trim put the error node at 1.57 V, within 30 mV of the top of the signal mirror's range (agc scratch
deck, ff). A later version sank the trim from a fixed 6 µA source with one W/L = 0.25 device, but at ff that device
had only 24 mV of margin at the zero-trim end, and at ss the fixed source fell short of 6 µA, so the trim curve never
reached the top of the range (agc bench, ff and ss).

Each trim output is now a fixed 6.5 µA source (three 2 µA units and a quarter unit) less the drain current of an NMOS
device with W/L = 0.5 whose gate is the error node. The error node then sits between 0.68 and 0.94 V over the whole
trim range at every corner, and the worst margin is 134 mV at ss (agc bench). The trim gain rose to about 33 µS, so
the zero resistor was lowered to 100 kΩ and C_agc raised to 30 pF.
