Range crossings
===============

The block benches of the first-cut cells were run once, outside CI, at the crossings of the specification's
supply, temperature and passive ranges that the three sign-off corners do not reach (``make crossings``,
configuration ``mk/crossings.toml``, schematic netlists). Each column is one crossing:

- A: ss, 1.98 V, -20 C, res and cap high
- B: ff, 1.62 V, 85 C, res and cap low
- C: tt, 1.62 V, 85 C
- D: ff, 1.98 V, 85 C, res and cap high (passives slow, transistors fast)
- E: ss, 1.62 V, -20 C, res and cap low (passives fast, transistors slow)

=============================================  ======  ======  ======  ======  ======  ===========
figure (bench)                                 A       B       C       D       E       limit
=============================================  ======  ======  ======  ======  ======  ===========
section saturation margin, IB1 = 16 uA (mV)    126     20.6    90.7    21.9    -1.0    50
section 90-degree frequency, IB1 = 6 uA (MHz)  1.065   1.013   0.908   0.844   1.241
n-to-p gain ratio (cccdta)                     1.9997  1.9997  1.9996  1.9996  1.9998  1.99..2.01
HD3 at the low trim end (cccdta, dBc)          -37.2   -37.4   -35.9   -38.2   -32.3   -46
HD3 at the high trim end (cccdta, dBc)         -57.1   -73.9   -56.8   -51.9   -52.0   -46
transresistor margin (mV)                      126     159     160     159     126     50
RK (transres, kohm)                            50.6    61.7    63.4    61.2    51.3
bias tree margin (mV)                          116     91.0    104     101     103     50
peak detector margin (mV)                      141     158     175     165     133     50
detector set-point error (peakdet, %)          -1.27   -2.46   -4.62   2.29    -6.72
integrator margin (agc, mV)                    240     18.1    -8.7    287     -27.9   50
comparator margin (wincomp, mV)                292     88.8    60.6    361     19.1    50
comparator offset low (mV)                     2.5     3.7     2.4     2.4     3.7     2.2
comparator offset high (mV)                    2.9     4.6     3.2     3.1     3.4     2.2
=============================================  ======  ======  ======  ======  ======  ===========

The crossings add three misses to those of the sign-off corners. The section's transconductor leaves
saturation at low supply with fast transistors (B) and with fast transistors and slow passives (D), and the
integrator's tails at low supply and high temperature (B, C) and with slow transistors and fast passives
(E). The comparator's margin falls to 19 mV at E. These cases are listed among the open items. The
redesign's section (53 mV at ss) and current-mode integrator (no input pair) address the same causes, but
were not run at these crossings.

The pdctl bench ran at every crossing, and its logic levels came out at the rails, but its kick and
leakage figures lay past the part of the printout that ``make crossings`` keeps and were not read.

Redesigned cells
----------------

The section and cccdta benches of the redesigned cells were rerun at the crossings with the wide-swing host
sources (``make crossings``, schematic, 24 December 2026). The run was stopped after these nine benches to
free the machine for the whole sign-off run, so transres, biastree, peakdet, agc, wincomp and pdctl were not
rerun at the crossings with these cells, nor cccdta at E (marked --); that part stays open in
``signoff/pending``. Columns as above.

=============================================  ======  ======  ======  ======  ======  ===========
figure (bench)                                 A       B       C       D       E       limit
=============================================  ======  ======  ======  ======  ======  ===========
section saturation margin, IB1 = 16 uA (mV)    89.1    101.6   58.9    70.9    45.3    50
section 90-degree frequency, IB1 = 6 uA (MHz)  0.935   0.832   0.767   0.688   1.119
servo residual DC (section, nA)                -2.6    -86.8   -98.5   -81.8   41.0    +-200
servo phase at 0.7 MHz (section, deg)          0.48    0.68    0.52    0.36    0.83    +-1.15
pin skew (section, deg)                        0.44    1.04    1.01    1.31    0.74
worst copy ratio error (cccdta, %)             1.24    3.23    2.84    4.35    --      1
HD3 at the low trim end (cccdta, dBc)          -43.8   -38.9   -39.6   -36.2   --      -46
HD3 at the high trim end (cccdta, dBc)         -54.6   -51.7   -52.4   -49.6   --      -46
=============================================  ======  ======  ======  ======  ======  ===========

The section's margin missed 50 mV at E (ss transistors with low passives, 45.3 mV), as at the ss corner,
and the copy ratio and the low-trim HD3 miss their limits at every crossing run, as at the corners; each of
these rows is listed in ``signoff/pending``.

A trial with the VCPZ diode MPZB widened to W = 8 um (see section_margin in the attempts, not kept because it
moved the macro's z balance) gave margins of 89.1, 132.9, 95.1, 112.0 and 50.9 mV at A to E (``signoff sim
mk/crossings.toml section``, schematic, 25 December 2026). The cells as kept are those of the table above.
