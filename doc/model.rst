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
S = id_1^2 + id_2^2, which has no ripple, and gives the error current

    Ierr = (kd / 2) (S / S_set - 1),   S_set = (amp_ratio IB2 / 10)^2

so that kd is the error current per unit of ln A at the set point, as the detector bench defines it. The
integrator is C_agc in series with R_z on the error node, and the trim falls from its nominal value with the
node's voltage by the trim gain, limited smoothly to trim_min and trim_max:

    C_agc dv_c/dt = Ierr,   v_err = v_c + R_z Ierr
    trim = trim_nom + trim_gain (err_nom - v_err)

AMP_OK is high while sqrt(S) lies between win_low and win_high of the set point, with tanh edges of 0.5 %
of the set point, and is driven through rout.

Bias, BIAS state and power-down
-------------------------------

BIAS_EN and RUN are read against VDD/2 through a tanh of 2 % of VDD. With BIAS_EN low, both bias currents,
the outputs and AMP_OK are zero and every state is pulled to zero. With BIAS_EN high and RUN low, x_1 is held
at the kick (the kick voltage over Rn_1), x_2 at zero and the integrator's capacitor at the voltage that gives
trim_preset. When RUN rises, the states are released and the loop starts from the kick.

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
trim_gain, err_nom  trim curve of the integrator at the nominal trim of 2.4 uA (agc bench circuit)
trim_max            trim with the error node at 0.3 V
trim_preset         trim with HOLD high (agc bench circuit)
rz, cagc            the error node's admittance at 10 MHz and 1 kHz (agc bench circuit)
kd, amp_ratio       balance of the detector at 2.0 and 2.2 uA, 1 MHz (peakdet bench circuit)
win_low, win_high   the window's balance points from the same runs, over the set point
lim_ratio           0.5, the class-A bank current over the tail (a structural constant, not measured)
kick                10 mV (the kick row's middle), not measured by the model bench
=================== ================================================================================

The section bench reads the excess phase at 1/(2 pi Rn C). On the extracted core that frequency lies 40 to
55 % above the loop's 180 degree frequency, and the phase measured there (52 and 45 degrees at IB1 = 8 uA, tt)
would put a single pole at 0.8 to 1.0 times 1/(2 pi Rn C) and the model's frequency 10 % low. The model bench
therefore places the pole by the phase at the loop's own 180 degree frequency, and prints both.
