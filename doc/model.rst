Behavioural model
=================

``model/niaquad.va`` is a continuous-time Verilog-A model of the oscillator for OpenVAF. ``make model`` compiles
it into ``build/model/niaquad.osdi``, which ngspice loads with ``pre_osdi``. It holds the two allpass sections as
state equations, one excess pole per section, a soft limit of the transconductor, the detector, the integrator
with its zero, the trim of the tails, AMP_OK's window and the power-down, BIAS and RUN behaviour. It uses no
events, no ``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``.

Equations
---------

Section k receives the current Iin_k, section 1 from section 2 inverted and section 2 from section 1. The
state x_k is the current that the n input passes to z through Rn, and w_k is z's current behind the excess
pole:

    dx_k/dt = a_k (Iin_k - x_k),   a_k = 1 / (Rn_k C_k)
    Iz_k = Iin_k - g x_k
    dw_k/dt = p_k (Iz_k - w_k),    p_k = xpole_k a_k
    id_k = Ilim tanh(gmrk_k w_k / Ilim),   Ilim = lim_ratio ITAIL
    Iin_1 = -id_2,   Iin_2 = id_1

With g = 2 the section is H(s) = (s - a)/(s + a), which gives 90 degrees at a. The output pins carry
OUT0 = 10 id_1, OUT90 = -10 id_2, OUT180 = -10 id_1 and OUT270 = 10 id_2, so OUT90 lags OUT0 by a quarter
period as in the macro.

Rn follows IB1 as Rn_k exp(-rn_slope L - rn_curv L^2) with L = ln(IB1 / ib1_ref). gm RK and the excess
pole follow IB1 in the same form and the tail as a power law:

    gmrk_k(IB1, ITAIL) = gmrk_k exp(gain_slope L + gain_curv L^2) (ITAIL / ITAIL_nom)^gain_tail_exp
    xpole_k(IB1, ITAIL) = xpole_k exp(xpole_slope L + xpole_curv L^2) (ITAIL / ITAIL_nom)^xpole_tail_exp

The tail is ITAIL = (IB2 / 10 uA) (tail_base + trim). The detector forms the quadrature sum of squares
S = id_1^2 + id_2^2 and gives the error current through one pole at det_pole:

    Ierr = (kd / 2) (S / S_set - 1) / (1 + s / (2 pi det_pole)),   S_set = (amp_ratio IB2 / 10)^2

so that kd is the error current per unit of ln A at the set point, as the detector bench defines it. With
both sections at one amplitude and in quadrature, S is the squared amplitude and carries no ripple. The integrator is C_agc in series with R_z on
the error node, which has its own capacitance C_err, and the trim falls from its nominal value with the
node's voltage by the trim gain, limited smoothly to trim_min and trim_max:

    C_err dv_err/dt = Ierr - (v_err - v_c) / R_z,   C_agc dv_c/dt = (v_err - v_c) / R_z
    trim = trim_nom + trim_gain (err_nom - v_err)

AMP_OK is high while sqrt(S), over the set point and through a lag of win_tau, lies between win_low and
win_high, with tanh edges of 0.5 % of the set point, and is driven through rout. The lag stands for the
comparators' own.

The model has no output DC. Each section's z DC is set by construction, and the bipolar correction on node
S trims the rest at a unity gain near 6 kHz, so the pins carry 0.1 to 0.5 uA against 10 uA of signal
(pindc bench, schematic core, tt, ss and ff). The correction is not a state of the model. It is live in
the bench's core runs, so what little phase it adds near the loop's frequency is inside the fitted pole and
gain.

Bias, BIAS state and power-down
-------------------------------

BIAS_EN and RUN are read against VDD/2 through a tanh of 2 % of VDD. With BIAS_EN low, both bias currents,
the outputs and AMP_OK are zero and every state is pulled to zero. With BIAS_EN high and RUN low, x_1 is held
at the kick (the kick voltage over Rn_1), x_2 at zero and both nodes of the integrator at the voltage that
gives trim_preset. When RUN rises, the states are released and the loop starts from the kick. The held kick
drives the sections to a static output, and the window's input sweeps up through the window once as it
settles, so AMP_OK pulses for 0.49 us early in BIAS (hand run of the model deck with the parameters of the tt
run below, IB1 = 6.34 uA, bias from 2 us, run from 10 us). It then rises 23.4 us after RUN and falls with
BIAS_EN.

Ports
-----

========== ============== ====================================================================
port       kind           use
========== ============== ====================================================================
ib1        current input  frequency bias, sunk to ground through rin (50 kohm)
ib2        current input  gain and amplitude reference bias, 10 uA nominal, through rin
bias_en    voltage input  low: power-down
run        voltage input  low: capacitors held at the kick, integrator at its preset
amp_ok     voltage output 0 or vdd through rout (1 kohm)
out0       current output 10 uA peak, sign as the macro's
out90      current output
out180     current output
out270     current output
========== ============== ====================================================================

Parameters and their sources
----------------------------

The model bench (``bench/model.tcl``, bench ``model``) measures every parameter at the corner it runs at and
writes them into the ``.model`` card of its run. Nothing is carried from another bench or another corner.
The core runs use the core as the run gives it, the schematic with ``--schematic`` and the extracted layout
otherwise.

=================== ================================================================================
parameter           source
=================== ================================================================================
rn1, rn2, c1, c2    admittance of each section's n node at 20 kHz, core, IB1 = 6 uA
rn_slope, rn_curv   least-squares fit of ln Rn over IB1 = 2, 4, 6, 8 and 16 uA
gnp                 n-to-p gain of the z copies at 20 kHz, section schematic with the correction
                    held (the cccdta bench's method)
xpole1, xpole2      the pole, over 1/(2 pi Rn C), that gives each section's measured phase at the
                    opened loop's 180 degree frequency, against the allpass of the measured gnp,
                    core, IB1 = 6 uA, nominal trim
gmrk1, gmrk2        each section's gain at that frequency, divided by the pole's and the allpass's
                    magnitude there
slopes, curvatures  least-squares fits over IB1 = 2, 4, 6, 8 and 16 uA
tail exponents      least-squares slopes over trims of 2.4, 5 and 7.5 uA at IB1 = 6 uA
tail_base           the bias tree's tail current, core run
trim_gain, err_nom  trim curve of the integrator at the nominal trim of 2.4 uA (agc bench circuit)
trim_max            trim with the error node at 0.3 V
trim_preset         trim with HOLD high (agc bench circuit)
rz, cagc, cerr      the error node's admittance at 10 MHz and 1 kHz (agc bench circuit)
kd, amp_ratio       balance of the detector at 2.0 and 2.2 uA, 1 MHz (peakdet bench circuit)
det_pole            where the error current's response to a current at D0 on 0.5 uA of DC falls by 3 dB
win_low, win_high   the window's balance points from the same runs, over the set point
lim_ratio           0.5, the class-A bank current over the tail (a structural constant, not measured)
win_tau             4 us, from the wincomp bench's ramp lag (3.88 % at about 1 % per us, tt), not
                    measured by the model bench
kick                10 mV (the kick row's middle), not measured by the model bench
=================== ================================================================================

The excess pole is placed by the phase where the loop runs rather than at 1/(2 pi Rn C), where the section
bench reads it, because one pole fitted far from the oscillation frequency is wrong there. On these
sections 1/(2 pi Rn C) lies 24 % above the loop's 180 degree frequency at IB1 = 6 uA, and the two readings
(15.4 and 12.2 degrees for section 1, tt) put the pole at 3.64 and 3.73 times 1/(2 pi Rn C), so one pole
describes the section well over that range. The bench prints both. The pole is read against the allpass of
the measured n-to-p gain, (1 - g + ju) / (1 + ju) with u = 2 pi f Rn C, and not against the ideal one of a
gain of two. A gain of 1.8 moves the allpass's own phase by about 6 degrees near the loop's frequency, and
that shift, read as excess phase, would be counted twice in the model.

Model bench
-----------

The bench runs, two at a time, seven AC runs of the core with the loop opened as in the core bench and the
trim on every tail, at IB1 = 2, 4, 6, 8 and 16 uA with the nominal trim of 2.4 uA and at IB1 = 6 uA with
trims of 5 and 7.5 uA. It then runs the section's schematic for the n-to-p gain, the agc bench's circuit for
the trim curve and the integrator, and the peakdet bench's circuit for the detector, each with its own short
control section. It writes the ``.model`` card, finds the model's IB1 for 1 MHz to 0.1 % (model runs at 5
and 8 uA, then power-law steps), and runs the macro with the same core at that IB1 for 100 us, as the
spectrum bench does. It prints the block figures at every IB1, the parameters, the model's and the
transistors' frequency and amplitude, and freq_error_pct, the model's frequency against the transistors' in
% of the transistors'.

Results at the three corners
----------------------------

Model bench, one ``signoff sim ... model --corner C --schematic`` run at each corner (25 December), blocks
and macro on the schematic core, made before the drawn core was redrawn for the new cccdta. On the redrawn,
extracted core the same bench gave 2.86%, 2.28% and 2.81% at tt, ss and ff, with the model's IB1 for 1 MHz at
7.96, 7.56 and 8.84 uA, and each section's excess phase at 1/(2 pi Rn C) and 6 uA at 26.3 and 30.7 degrees at
tt (model bench, extracted core, whole run of 25 December, 22:47); the drawn core's wiring roughly doubles
the schematic's excess phase. The R_z and C_agc rows of the table are of the earlier amplitude loop; the
present cell gives 101.4, 109.3 and 92.4 kohm and 60.3, 61.1 and 59.2 pF (same run). Two
numbers in a cell are section 1 and section 2. Rn, C, the excess phase and f180 are at IB1 = 6 uA and the
nominal trim.

=============================================== =============== =============== ===============
figure                                          tt              ss              ff
=============================================== =============== =============== ===============
Rn at 6 uA (kohm)                               6.544, 6.544    5.872, 5.874    7.497, 7.495
Rn of section 1 at 2 and 16 uA (kohm)           18.56, 2.627    16.42, 2.393    21.46, 2.973
exponent of Rn against IB1                      -0.940          -0.926          -0.950
C (pF)                                          20.57, 20.58    22.99, 23.01    18.26, 18.28
n-to-p gain (section schematic)                 1.9997          1.9997          1.9997
excess phase at 1/(2 pi Rn C) (deg)             15.4, 15.1      13.1, 12.9      18.8, 18.4
excess phase at the loop's 180 degrees (deg)    12.2, 12.0      10.7, 10.6      14.3, 14.0
loop's 180 degree frequency, 6 uA (MHz)         0.955           0.977           0.905
excess pole over 1/(2 pi Rn C)                  3.731, 3.814    4.392, 4.431    3.055, 3.123
gm RK                                           1.038, 1.035    0.927, 0.928    1.145, 1.140
gm RK's exponent against the tail               0.517           0.581           0.521
the pole's exponent against the tail            0.253           0.156           0.303
base tail (uA)                                  3.598           3.590           3.607
trim gain (uS)                                  35.77           39.86           31.94
trim at the error node's low end (uA)           8.63            8.59            8.66
R_z (kohm)                                      167.0           180.1           152.2
C_agc (pF)                                      29.92           33.38           26.60
C_err (pF)                                      0.107           0.109           0.106
kd (uA per unit of ln A)                        0.363           0.474           0.266
detector pole (MHz)                             3.22            2.77            3.88
detector set point (% of 10 uA)                 -0.46           -0.95           -0.09
model's IB1 for 1 MHz (uA)                      6.336           6.136           6.853
model's frequency there (MHz)                   1.0000          1.0000          1.0008
transistors' frequency there (MHz)              0.9995          1.0034          0.9992
freq_error_pct (limit 3)                        0.052           0.334           0.161
amplitude error, model / transistors (%)        0.52 / 0.38     1.00 / 0.88     0.16 / 0.32
model's THD at 1 MHz (dBc)                      -44.29          -47.67          -41.27
bench wall time, CPU time                       3 m 2 s, 3 m    2 m 32 s, 3 m   2 m 20 s, 3 m
                                                56 s            6 s             15 s
=============================================== =============== =============== ===============

The model's IB1 for 1 MHz lies within 0.8 % of the spectrum bench's on the schematic core (6.29, 6.06 and
6.83 uA at tt, ss and ff), and the row model_agreement is met at every corner on the schematic core. The
extracted core in the build is still the previous cccdta's, with other ports, so the row has not been run on
an extracted core of this circuit.

The bench runs two ngspice processes at a time in its block part. The macro transient takes about one
minute of the run time.

Planted fault
-------------

``tests/faults/n_gain_short.patch`` draws the second unit of each n-branch copy into z (Mzn2 and Mzn4) at
W = 32 um instead of 40 um. It is a [[fault]] on the row gain_two. The runs below are on a patched copy of
the tree at tt, schematic core.

=================================================== ================ ================
figure                                              design           with the fault
=================================================== ================ ================
gain_ratio_np, cccdta bench (gain_two)              1.9997 (met)     1.7988 (missed)
n-to-p gain, model bench's gain run                 1.9997           1.7988
excess phase at the loop's 180 degrees, 6 uA (deg)  12.2, 12.0       19.9, 19.7
excess pole over 1/(2 pi Rn C)                      3.731, 3.814     2.910, 2.846
loop's 180 degree frequency, 6 uA (MHz)             0.955            0.840
model's IB1 for 1 MHz (uA)                          6.336            7.374
model's frequency at IB1 = 6.336 uA (MHz)           1.000            0.886
=================================================== ================ ================

The gain of 1.8 leaves the allpass's zero off its pole, so each section turns less phase at a given
frequency and the loop finds its 180 degrees lower: the model's frequency falls by 11.4 % at the design's
IB1, and its IB1 for 1 MHz rises by 16 % (model bench on the patched tree, and a hand run of its model deck
at 6.336 uA). The excess phase that the core runs read over the ideal allpass rises by 7.7 degrees, but the
bench reads the pole against the allpass of the measured gain, and the fitted pole moves by about a fifth.
The macro with the fault did not give 20 whole cycles in its 100 us transient at 7.374 uA (16 cycles), so
the model bench printed no freq_error_pct on the patched tree. The gain of 1.8 also costs loop gain, and
the amplitude loop takes longer to start the oscillation.

Tuning curve
------------

``make sweep-tuning CORNER=tt SIM_OPTIONS=--schematic`` (25 December) ran the bench ``model_sweep`` (the
model bench's block runs, then the model at each IB1 for 100 us) and the bench ``sweep`` (the macro at each
IB1 for 100 us, two transients at a time), both on the schematic core, in 5 m 46 s. Amplitudes are the mean
of the four outputs' fundamentals over the last 20 cycles. The picture is
``doc/plots/tuning_tt_schematic.png``, drawn by ``tools/tuning.gp`` from these runs. Without
``SIM_OPTIONS`` the target stops at ``model_sweep``, because the extracted core in the build is the previous
cccdta's and lacks the RUN, S1 and S2 ports.

======== ================ ===================== ================= ====================== =============
IB1 (uA) model (MHz)      transistors (MHz)     model less trans. model amplitude (uA)   transistors
======== ================ ===================== ================= ====================== =============
2        0.3765           0.3796                -0.8 %            9.955                  9.943
3        0.5355           0.5358                -0.1 %            9.954                  9.951
4        0.6834           0.6829                +0.1 %            9.953                  9.954
6        0.9564           0.9559                +0.1 %            9.953                  9.969
8        1.2080           1.2073                +0.1 %            9.952                  9.981
11       1.5582           1.5530                +0.3 %            9.952                  9.998
16       2.0935           2.0624                +1.5 %            9.950                  10.04
======== ================ ===================== ================= ====================== =============

The model covers 0.377 to 2.09 MHz over the IB1 range at tt, and the transistors 0.380 to 2.06 MHz, both on
the schematic core. The two agree within 0.3 % from 3 to 11 uA. At 16 uA, the end farthest from the 6 uA
reference, the quadratic fits of the pole and of gm RK in ln IB1 leave 1.5 %. The sweep was not run at ss
or ff.

Spectrum
--------

``make spectrum-model CORNER=tt SIM_OPTIONS=--schematic`` (25 December, 3 m 13 s) ran the bench
``model_spectrum``: the model bench's block runs on the schematic core, the model's IB1 for 1 MHz
(6.336 uA), and 270 us of the model, of which the last 200 cycles are analysed. The picture is
``doc/plots/spectrum_model_tt_schematic.png``, drawn by ``tools/spectrum.gp`` from this run. Without
``SIM_OPTIONS`` the target stops for the same reason as the tuning curve.

=================================== ==================== ====================
figure (model, tt)                  OUT0, OUT180         OUT90, OUT270
=================================== ==================== ====================
frequency                           1.0000 MHz
amplitude (uA)                      9.958                9.948
THD (dBc)                           -44.54               -44.29
HD2, HD3, HD5, HD7 (dBc)            -158.6, -44.5,       -152.3, -44.3,
                                    -73.6, -102.2        -73.4, -102.0
phase error between outputs         0.109 deg
=================================== ==================== ====================

The model's distortion is the odd series of its tanh limit. With no output DC the amplitude loop sees no
ripple, and the second harmonic is gone. The transistors give -35.8 dBc at 6 uA and -38.0 dBc at 8 uA (the
sweep above, tt, schematic core), so the model's spectrum does not stand in for the transistors' THD, which
the spectrum bench measures. The phase error comes from the two sections' different excess poles (3.731 and
3.814 times 1/(2 pi Rn C)). The spectrum was not run at ss or ff.
