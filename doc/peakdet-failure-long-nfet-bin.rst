Long NMOS fails the model check at ss
=====================================

Every bench stopped at ss with a failed operating point. The kit's nfet_01v8 bin for W = 0.42 µm and L from 8 to
20 µm has a negative Pclm at L = 20 µm in the ss corner, and BSIM4 aborts with a fatal parameter error, which
ngspice reports only as a failed operating point.

The droop units and the segments of the zero resistor were shortened to L = 16 µm, which passes the check at every
corner. The zero resistor gained two segments to keep its value near 600 kΩ.
