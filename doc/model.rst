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

The tail is ITAIL = (IB2 / 10 uA) (tail_base + trim). Each section's output carries a DC, dc_k, which
follows IB1 in the quadratic form above and the tail linearly. It appears on the pins and at the
detector's inputs, but not in the loop, where it is already the result of the loop and the z servos. The
detector forms the quadrature sum of squares S = (id_1 + dc_1)^2 + (id_2 + dc_2)^2 and gives the error
current through one pole at det_pole:

    Ierr = (kd / 2) (S / S_set - 1) / (1 + s / (2 pi det_pole)),   S_set = (amp_ratio IB2 / 10)^2

so that kd is the error current per unit of ln A at the set point, as the detector bench defines it. With
no DC the sum has no ripple. The DC of DP and DM has opposite signs, so a DC of id turns into a term at the
oscillation frequency and raises S, and the loop settles with the AC amplitude below its set point, as the
macro does. The integrator is C_agc in series with R_z on the error node, which has its own capacitance
C_err, and the trim falls from its nominal value with the node's voltage by the trim gain, limited
smoothly to trim_min and trim_max:

    C_err dv_err/dt = Ierr - (v_err - v_c) / R_z,   C_agc dv_c/dt = (v_err - v_c) / R_z
    trim = trim_nom + trim_gain (err_nom - v_err)

AMP_OK is high while sqrt(S), over the set point and through a lag of win_tau, lies between win_low and
win_high, with tanh edges of 0.5 % of the set point, and is driven through rout. The lag stands for the
comparators' own. Without it, the ripple that the output DC puts on S makes AMP_OK follow the oscillation.

Bias, BIAS state and power-down
-------------------------------

BIAS_EN and RUN are read against VDD/2 through a tanh of 2 % of VDD. With BIAS_EN low, both bias currents,
the outputs and AMP_OK are zero and every state is pulled to zero. With BIAS_EN high and RUN low, x_1 is held
at the kick (the kick voltage over Rn_1), x_2 at zero and both nodes of the integrator at the voltage that
gives trim_preset. When RUN rises, the states are released and the loop starts from the kick. The held kick drives the
sections to a static output, and the window's input sweeps up through the window once as it settles, so
AMP_OK pulses for about 0.3 us early in BIAS (hand run at the tt parameters, bias from 2 us, run from 10 us).
It then rises 21 us after RUN and falls with BIAS_EN.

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

=================== ================================================================================
parameter           source
=================== ================================================================================
rn1, rn2, c1, c2    admittance of each section's n node at 20 kHz, extracted core, IB1 = 8 uA
rn_slope, rn_curv   least-squares fit of ln Rn over IB1 = 2, 4, 8 and 16 uA
gnp                 n-to-p gain of the z copies at 20 kHz, section schematic with the servo held
                    (the cccdta bench's method)
xpole1, xpole2      the pole, over 1/(2 pi Rn C), that gives each section's measured phase at the
                    opened loop's 180 degree frequency, extracted core, IB1 = 8 uA, nominal trim
gmrk1, gmrk2        each section's gain at that frequency, divided by the pole's and the allpass's
                    magnitude there
slopes, curvatures  least-squares fits over IB1 = 2, 4, 8 and 16 uA
tail exponents      least-squares slopes over trims of 2.4, 5 and 7.5 uA at IB1 = 8 uA
tail_base           the bias tree's tail current, extracted-core run
dc1, dc2            each section's DC on the pins at the operating point, over IB1 and the trims
det1, det2          the detector copies' DC over each copy's gain from id, averaged over the pair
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

The section bench reads the excess phase at 1/(2 pi Rn C). On the extracted core that frequency lies 40 to
55 % above the loop's 180 degree frequency, and the phase measured there (52 and 45 degrees at IB1 = 8 uA, tt)
puts a single pole at 0.79 and 1.02 times 1/(2 pi Rn C). The model then runs at 0.946 MHz where it runs at
1.000 MHz with the pole placed near the loop's frequency (hand run of the model deck, tt). The model bench
therefore places the pole by the phase at the loop's own 180 degree frequency, and prints both.

Model bench
-----------

The bench runs, two at a time, six AC runs of the drawn core (extracted) with the loop opened as in the core
bench and the trim on every tail, at IB1 = 2, 4, 8 and 16 uA with the nominal trim of 2.4 uA and at
IB1 = 8 uA with trims of 5 and 7.5 uA. It then runs the section's schematic for the n-to-p gain, the agc
bench's circuit for the trim curve and the integrator, and the peakdet bench's circuit for the detector,
each with its own short control section. It writes the ``.model`` card, finds the model's IB1 for 1 MHz to
0.1 % (two model runs, then power-law steps), and runs the macro with the extracted core at that IB1 for
100 us, as the spectrum bench does. It prints the block figures at every IB1, the parameters, the model's
and the transistors' frequency and amplitude, and freq_error_pct, the model's frequency against the
transistors' in % of the transistors'.

Results at the three corners
----------------------------

Model bench, one ``signoff sim`` run at each corner (25 December), blocks on the extracted core and the
schematic cells, transistor frequency from the macro with the extracted core. Two numbers in a cell are
section 1 and section 2. Rn, C, the excess phase and f180 are at IB1 = 8 uA and the nominal trim.

=============================================== =============== =============== ===============
figure                                          tt              ss              ff
=============================================== =============== =============== ===============
Rn at 8 uA (kohm)                               4.992, 5.009    4.499, 4.511    5.700, 5.712
Rn of section 1 at 2 and 16 uA (kohm)           18.56, 2.627    16.42, 2.394    21.45, 2.973
exponent of Rn against IB1                      -0.936          -0.921          -0.947
C (pF)                                          21.57, 21.45    23.99, 23.92    19.26, 19.09
n-to-p gain (section schematic)                 1.9997          1.9997          1.9997
excess phase at 1/(2 pi Rn C) (deg)             51.8, 44.5      42.8, 36.0      65.6, 58.9
excess phase at the loop's 180 degrees (deg)    30.9, 27.0      27.2, 23.4      36.0, 32.8
loop's 180 degree frequency, 8 uA (MHz)         0.873           0.935           0.767
excess pole over 1/(2 pi Rn C)                  0.988, 1.156    1.235, 1.466    0.729, 0.814
gm RK                                           1.115, 1.069    0.981, 0.946    1.254, 1.214
gm RK's exponent against the tail               0.479           0.541           0.476
the pole's exponent against the tail            0.323           0.186           0.453
output DC of id (uA)                            -0.064, 0.242   0.017, 0.246    -0.040, 0.130
base tail (uA)                                  3.598           3.590           3.607
trim gain (uS)                                  35.77           39.86           31.94
trim at the error node's low end (uA)           8.63            8.59            8.66
R_z (kohm)                                      167.0           180.1           152.2
C_agc (pF)                                      29.92           33.38           26.60
C_err (pF)                                      0.107           0.109           0.106
kd (uA per unit of ln A)                        0.363           0.474           0.266
detector pole (MHz)                             3.22            2.77            3.88
detector set point (% of 10 uA)                 -0.46           -0.95           -0.09
model's IB1 for 1 MHz (uA)                      9.611           8.650           12.078
model's frequency there (MHz)                   0.99992         1.0002          0.99983
transistors' frequency there (MHz)              1.0313          1.0548          1.0142
freq_error_pct (limit 3)                        3.04 (missed)   5.17 (missed)   1.42
amplitude error, model / transistors (%)        6.99 / 7.96     12.16 / 13.54   4.47 / 4.45
model's THD at 1 MHz (dBc)                      -30.97          -27.20          -33.78
bench wall time, CPU time                       3 m 46 s, 5 m   4 m 3 s, 5 m    3 m 34 s, 5 m
                                                19 s            44 s            57 s
=============================================== =============== =============== ===============

The ss and ff runs were made before AMP_OK's window got its lag. A tt run with the lag gave 3.0428 %
against 3.0430 % without it (model bench, tt), so the lag does not bear on the frequency.

The bench runs two ngspice processes at a time in its block part. The macro transient takes about one
minute of the run time.

The model and the transistors agree on the amplitude within 1.4 % at every corner, and on the frequency
within 1.4 % at ff. At tt and ss the transistors run 3.0 % and 5.2 % faster than the model, which
reproduces the opened loop's own 180 degree frequency to 0.3 %. The difference comes from the trim's
ripple at the oscillation frequency in the running macro and from the slow z servos, and is described in
the model's note on the trim ripple. The attempts on the row are listed with the others.

Planted fault
-------------

``tests/faults/n_gain_short.patch`` draws one unit of each pair of n-branch z copies at W = 32 um. On a
patched copy of the tree, ``signoff sim signoff/niaquad.toml cccdta --corner tt`` gives gain_ratio_np
1.7988 against 1.99 to 2.01 (gain_two missed). The model bench's gain run on the same patched cells gives
1.7988, and the model with that gain and the tt parameters of model_agreement attempt 2 runs at 0.951 MHz
at the IB1 where it gave 1.000 MHz (hand run of the model deck). The fault is a [[fault]] on the row
gain_two.

Tuning curve
------------

``make sweep-tuning`` at tt (25 December) ran the bench ``model_sweep`` (the model bench's block runs,
then the model at each IB1 for 100 us) and the bench ``sweep`` (the macro with the extracted core at each
IB1 for 100 us, two transients at a time). Amplitudes are the mean of the four outputs' fundamentals over
the last 20 cycles. The picture is ``doc/plots/tuning_tt.png``, drawn by ``tools/tuning.gp`` from these
runs.

======== ================ ===================== ================= ====================== =============
IB1 (uA) model (MHz)      transistors (MHz)     model less trans. model amplitude (uA)   transistors
======== ================ ===================== ================= ====================== =============
2        0.3123           0.3184                -1.9 %            9.93                   9.61
3        0.4322           0.4383                -1.4 %            9.91                   9.65
4        0.5387           0.5465                -1.4 %            9.87                   9.66
6        0.7242           0.7384                -1.9 %            9.76                   9.62
8        0.8842           0.9076                -2.6 %            9.61                   9.50
11       1.0924           1.1284                -3.2 %            9.33                   9.25
16       1.3846           1.4201                -2.5 %            8.74                   8.94
======== ================ ===================== ================= ====================== =============

The model covers 0.31 to 1.38 MHz over the IB1 range at tt, and the transistors 0.32 to 1.42 MHz. The sweep
was not run at ss or ff.

Spectrum
--------

``make spectrum-model`` at tt (25 December) ran the bench ``model_spectrum``: the model bench's block runs,
the model's IB1 for 1 MHz (9.611 uA), and 270 us of the model, of which the last 200 cycles are analysed.
The picture is ``doc/plots/spectrum_model_tt.png``, drawn by ``tools/spectrum.gp`` from this run.

=================================== ==================== ====================
figure (model, tt)                  OUT0, OUT180         OUT90, OUT270
=================================== ==================== ====================
frequency                           0.9999 MHz
amplitude (uA)                      9.624                9.301
THD (dBc)                           -31.13               -30.97
HD2, HD3, HD4, HD5 (dBc)            -31.2, -49.3,        -31.3, -42.2,
                                    -68.8, -76.1         -61.7, -72.8
phase error between outputs         2.41 deg
=================================== ==================== ====================

The second harmonic comes from the trim's ripple at the oscillation frequency, which the output DC causes
through the detector and which modulates gm RK. Without the output DC (model_agreement attempt 2) the
model gave -43.3 dBc at tt. The transistors give -34.3 dBc at tt (spectrum bench, whole run in the
README), so the model's second harmonic is about 3 dB high. The phase error comes from the two sections'
different excess poles (0.988 and 1.156 times 1/(2 pi Rn C)). The spectrum was not run at ss or ff.
