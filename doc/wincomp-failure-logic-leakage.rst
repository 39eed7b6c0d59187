Logic leakage in power-down
===========================

With PD high the three cells drew 773 nA at ff, 1.98 V, 85 C in the agc bench, against 1 nA at tt. The current was
subthreshold leakage of the L = 0.15 µm inverters, NOR gate and switches that hold full supply across an off device.
All logic and switch devices were lengthened to L = 0.5 µm, and the same bench now gives 0.58 nA at ff.
