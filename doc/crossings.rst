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
rerun at the crossings with these cells in that run, nor cccdta at E (marked --). Columns as above.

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

The cccdta bench at all five crossings and the benches of the other six cells were run on 25 December 2026
(``make crossings`` with those benches, schematic; the pdctl figures were read from the run logs of
``signoff sim mk/crossings.toml pdctl`` at each crossing, because the make target's printout cuts them off).
The cccdta figures at A to D repeat those above to the last digit.

=============================================  ======  ======  ======  ======  ======  ===========
figure (bench)                                 A       B       C       D       E       limit
=============================================  ======  ======  ======  ======  ======  ===========
worst copy ratio error (cccdta, %)             1.24    3.23    2.84    4.35    1.10    1
HD3 at the low trim end (cccdta, dBc)          -43.8   -38.9   -39.6   -36.2   -44.1   -46
HD3 at the high trim end (cccdta, dBc)         -54.6   -51.7   -52.4   -49.6   -55.0   -46
n-to-p gain ratio (cccdta)                     1.9997  1.9997  1.9996  1.9996  1.9998  1.99..2.01
transresistor margin (mV)                      140.9   149.5   154.6   149.2   105.6   50
RK (transres, kohm)                            25.3    31.2    30.7    31.1    25.5
transresistor HD2 (dBc)                        -65.0   -49.0   -51.2   -48.9   -61.6   -46
transresistor HD3 (dBc)                        -65.4   -64.9   -67.6   -65.2   -65.4   -46
bias tree margin (mV)                          116.1   91.0    104.3   101.4   102.6   50
detector margin (peakdet, mV)                  92.4    107.9   108.1   70.2    82.6    50
set point at 0.7 MHz (peakdet, %)              -0.87   -0.38   -0.62   -0.54   -0.77   +-3
set point at 1.0 MHz (peakdet, %)              -0.72   -0.29   -0.50   -0.37   -0.70   +-3
set point at 1.4 MHz (peakdet, %)              -0.36   -0.02   -0.17   0.08    -0.48   +-3
detector against its IREF, 0.7 MHz (%)         -0.76   -0.39   -0.58   -0.72   -0.48   +-1
integrator margin (agc, mV)                    103.9   118.4   121.2   88.6    126.3   50
integrator C_agc (agc, pF)                     33.4    26.6    29.9    33.4    26.6
integrator R_z (agc, kohm)                     180     152     172     203     135
comparator margin (wincomp, mV)                91.5    107.0   108.3   74.4    116.4   50
comparator offset low (wincomp, %)             -0.90   -0.83   -0.92   -0.84   -0.92   +-3.33
comparator offset high (wincomp, %)            -1.37   -1.05   -1.25   -1.37   -1.11   +-3.33
kick (pdctl, mV)                               10.2    13.8    13.8    13.8    10.1    5..20
power-down leakage (pdctl, nA)                 0.112   0.124   0.119   0.136   0.100   100
=============================================  ======  ======  ======  ======  ======  ===========

Every row of transres, biastree, peakdet, agc, wincomp and pdctl holds its limit at every crossing. The
detector's least margin is 70.2 mV and the comparator's 74.4 mV, both at D, where fast transistors meet
slow passives. The copy ratio and the low-trim HD3 of cccdta miss at every crossing as at the corners, and
are listed in ``signoff/pending``.

The macro at the supply and temperature crossings
-------------------------------------------------

The spectrum and wakeup benches of the macro were run once, outside CI, on the cells of the drawn core's
review (``make crossings-macro``, configuration macro_crossings, extracted core, 25 December). The block
benches above were run on the previous cells and were not rerun on these.

=============================================  ===========  ===========  ==============  ===========
figure (bench)                                 ss 1.98 V    ff 1.62 V    tt 1.62 V       limit
                                               -20 C        85 C         85 C
=============================================  ===========  ===========  ==============  ===========
IB1 for 1 MHz (spectrum, uA)                   7.75         9.02         10.00
amplitude error, worst output (spectrum, %)    0.72         1.03         0.79            20
THD, worst output (spectrum, dBc)              -35.50       -36.33       -37.74          -30
phase error (spectrum, deg)                    1.26         0.58         0.84
supply current (spectrum, mA)                  0.529        0.481        0.521
wake-up (wakeup, us)                           16.7         19.8         14.7            50
largest output current before READY (uA)       115.3        80.8         92.4            15
READY high outside the window (us)             0.90         0            0               0
=============================================  ===========  ===========  ==============  ===========

Every spectrum and wake-up row holds at the crossings. wake_peak misses at all three, as at the corners,
and READY rises 0.90 us early at ss, 1.98 V, -20 C, as it does at tt; both are listed in
``signoff/pending`` with the corner figures.
