Amplitude loop
==============

The amplitude loop holds the peak of each of the four detector inputs, compares the mean of the four held values with a
reference branch fed from IREF, and integrates the difference on C_agc. The integrator's control voltage sets the two
trim currents that are added to the transconductor tails. The loop consists of three leaf cells: ``peakdet``,
``agc`` and ``wincomp``.

Circuit
-------

Every detector input Dk is the drain node of an NMOS diode (two units of W = 0.5 µm, L = 4 µm) that also receives a
1 µA pedestal from each of two PMOS units, so the node carries 2 µA plus the bidirectional input current. During the
negative half-cycle the diode may run out of current and the node falls, which only takes the driving copy out of
saturation. A source follower (two units of W = 2 µm, L = 0.5 µm) charges the hold capacitor Hk (0.72 pF) at the
positive peak, and a droop sink of two long NMOS units discharges it between peaks.

The follower runs in weak inversion, so the held value sits below the diode's peak voltage by a logarithmic offset that
depends on how long the follower conducts in each period. The reference branches HREF, HLO and HHI are half-size
copies of a channel (one unit of each device) carrying the pedestal plus a fixed fraction of the target peak, and they
use three droop units instead of one so that their constant follower current stands for the channel's peak current.
The remaining offset is trimmed by the length of each branch's amplitude device (MPAREF, MPALO, MPAHI).

``agc`` is a PMOS differential pair with four input devices, one for each Hk, against four devices on HREF,
and an NMOS mirror load. Each side has its own 1 µA tail, and two long PMOS devices in triode in series
between the two tails (MPDEG and MPDEG2, about 3.6 MΩ at tt) degenerate the pair, so its transconductance
is about 0.55 µS while its linear input range is several volts and the integrator never slews. At ss the
tails have no saturation margin left (see the open items). Because the four devices of a side share
their tail, the output current follows the mean of the four held values, so a DC offset that appears with
opposite signs in a pair of inputs (the offset of a transconductor pair) cancels. The output node VCTRL
drives C_agc (10 pF) in series with the zero resistor, nine NMOS segments in triode with their gates at VDD,
placed between the capacitor's lower plate and VSS. VCTRL also drives the trim transconductor MNT, whose
drain current is mirrored 1:1 by PMOS devices to TRIM1 and TRIM2.

``wincomp`` contains two copies of the same four-input pair, one against HLO and one against HHI, with long loads for
gain. A three-input NOR of the lower comparator, the inverted upper comparator and PD gives AMP_OK through a buffer.

Bias currents come from the NMOS diode at IREF (10 µA, W = 10 µm, L = 1 µm). An NMOS copy feeds a PMOS diode of five
1 µA units (W = 1 µm, L = 1.5 µm), whose gate VBP is exported to ``agc`` and ``wincomp``. Every PMOS current that has to
track another is made of that unit, or of a W = 1 µm device whose length lies in the same model bin.

Ports
-----

Ports are listed in netlist order.

``peakdet``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
IREF     input     10 µA into the NMOS diode from the bias mirror
D0       input     detector input, DC-free +2·id of section 1
D90      input     detector input, −2·id of section 2
D180     input     detector input, −2·id of section 1
D270     input     detector input, +2·id of section 2
PD       input     high: bias gates to their rails, all nodes discharged
HOLD     input     high: inputs and hold capacitors held at VSS
H0       output    held peak of D0
H90      output    held peak of D90
H180     output    held peak of D180
H270     output    held peak of D270
HREF     output    reference level for the target amplitude
HLO      output    lower threshold level of the window
HHI      output    upper threshold level of the window
VBP      output    PMOS bias gate, 1 µA per unit
======== ========= =====================================================

``agc``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
VBP      input     from ``peakdet``
PD       input     high: C_agc discharged, trim outputs off
HOLD     input     high: VCTRL held at the preset, zero resistor shorted
H0       input     from ``peakdet``
H90      input     from ``peakdet``
H180     input     from ``peakdet``
H270     input     from ``peakdet``
HREF     input     from ``peakdet``
TRIM1    output    trim current into the tail pin of section 1
TRIM2    output    trim current into the tail pin of section 2
======== ========= =====================================================

``wincomp``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
VBP      input     from ``peakdet``
PD       input     high: comparators off, AMP_OK low
H0       input     from ``peakdet``
H90      input     from ``peakdet``
H180     input     from ``peakdet``
H270     input     from ``peakdet``
HLO      input     from ``peakdet``
HHI      input     from ``peakdet``
AMP_OK   output    high while the mean peak lies inside the window
======== ========= =====================================================

The nets H0 to H270, HREF, HLO, HHI and VBP connect the three cells by name and nothing else. PD and HOLD go to all
cells that have them.

Sizes that set the loop
-----------------------

================================ ============================== ==================================================
quantity                         device                         effect
================================ ============================== ==================================================
set point                        MPAREF length (L = 1.5/0.91)   amplitude at which the integrator current is zero
window thresholds                MPALO, MPAHI length            lower and upper edge of AMP_OK
detector pole and ripple         hold capacitors CHk, droop     pole ∝ droop current / C, ripple ∝ droop · period / C
integrator gm                    MPDEG, MPDEG2 (L = 16 each)    gm ≈ 2 / R_deg
zero resistor                    number of MNRZ segments        about 66 kΩ a segment at tt
zero frequency                   CAGC                           f_z = 1/(2π·R_z·C_agc)
trim gain                        MNT (W = 1, L = 4)             dI/dV at the nominal trim
preset trim                      MPPRESET3 length               trim held while HOLD is high
================================ ============================== ==================================================

Small-signal model
------------------

Figures are from the peakdet and agc benches at tt, on the schematic netlists.

============================================ =====================================
quantity                                     value at tt
============================================ =====================================
detector gain K_d, mean held value           0.674 mV per % of amplitude (67 mV per unit of ln A)
integrator transconductance gm               about 0.55 µS (degenerated; 1.26 µS before)
zero resistor R_z                            598 kΩ
C_agc (with the plate parasitics)            10.2 pF
trim gain K_t at 2.4 µA, each output         15.3 µS
detector pole, from the 10 % step settling   about 400 kHz (0.8 to 0.9 µs to 90 %)
============================================ =====================================

With the plant d(ln A)/dt = ω·(G − 1) and G = (tail / 6 µA)^k, the loop gain above the zero is flat at the proportional
gain, so the crossover is

    f_c / f = K_d · gm · R_z · K_t · k / 6 µA = 0.13 · k

which is 65 to 130 kHz at 1 MHz for k from 0.5 to 1. The zero is at 1/(2π·R_z·C_agc) = 26 kHz. The crossover scales
with the number of MNRZ segments or the tail current, and the zero is then moved back with CAGC. The gain ripple at 4f
is the detector ripple times f_c/f, about 1.5 % · 0.1 = 0.15 % peak to peak. Neither the crossover nor the phase
margin has been simulated in a closed loop yet.

The integrator's full current is 2 µA, or 0.2 V/µs on C_agc, so it does not slew during the growth from the kick.
An earlier integrator without degeneration, on a 0.14 µA tail, slewed at 1.5 mV/µs and wound up (see its failure note).
In the macro at tt the loop settles about 25 µs after release (schematic).

Measured figures
----------------

All figures were printed by ``signoff sim`` on the schematic netlists, one run per bench and corner (tt: tt, 1.8 V,
27 C; ss: ss, 1.62 V, −20 C; ff: ff, 1.98 V, 85 C). No mismatch samples were run.

peakdet bench (four test currents of 2 µA peak at 1 MHz, steps of +10 % and back, 0.2 µA offsets):

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
setpoint_error_pct              0.22    −9.97   10.6
gain_error_pct (mean held)      2.97    12.3    −6.06
kd_mv_per_pct                   0.674   0.682   0.668
ripple_pct (peak to peak)       1.52    1.41    1.57
settle_up_us                    0.90    0.90    0.69
settle_down_us                  0.80    0.83    0.78
offset_pair_shift_pct           −0.014  −0.015  −0.011
offset_common_shift_pct         6.66    6.43    7.08
offset_single_shift_pct         3.37    3.25    3.57
sat_margin_mv                   149     133     165
=============================== ======= ======= =======

The set point error is the amplitude at which the integrator current is zero, with VCTRL held at the nominal trim.
The offsets are 10 % of the amplitude. An offset of opposite sign in D0 and D180 cancels. The same offset in both
moves the set point by two thirds of it and an offset in one input by one third, so only the offset of the
transconductor pair is rejected.

agc bench (control node forced, held values driven from HREF plus an error). These figures were taken with the
earlier, undegenerated integrator; the trim figures are unchanged by the new pair, the integrator figures are not:

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
vctrl_trim_zero_v               0.585   0.639   0.524
vctrl_nom_v (2.4 µA)            0.850   0.888   0.809
vctrl_trim_6u_v                 1.037   1.069   1.012
trim_at_1v2_ua                  10.1    8.74    10.4
trim_gain_us                    15.3    16.3    14.4
integ_gm_us                     1.26    1.48    1.12
integ_max_na                    16.4    19.2    14.8
integ_offset_mv                 −1.12   −1.03   −1.18
rz_kohm                         598     604     605
cagc_pf                         10.2    11.4    9.06
trim_preset_ua                  2.61    2.08    3.11
pd_current_na                   0.22    0.18    0.58
sat_margin_mv                   220     17      421
=============================== ======= ======= =======

The tt and preset rows were rerun after the preset device was resized. The ss and ff columns come from the same
schematic. The pd current is that of all three cells with PD high and IREF open. The trim outputs of one cell are
equal to within the simulator's resolution, because no mismatch was run.

wincomp bench (amplitude ramp from 80 % to 120 % of target over 80 µs):

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
lower_threshold_pct             90.0    82.1    97.9
upper_threshold_pct             109.8   98.3    none
offset_lo_mv                    2.85    2.86    3.87
offset_hi_mv                    3.34    2.47    none
half_window_mv                  6.69    6.75    6.54
sat_margin_mv                   185     19      361
=============================== ======= ======= =======

The offsets are the mean held value less the threshold level at the switching point. They include the systematic
error of the four-input pair, which acts on an exponential mean of the held values, and they are cancelled by the
lengths of MPALO and MPAHI at tt. At ff the upper threshold lies above the end of the ramp.

Known limitations
-----------------

The set point moves by about ±10 % between the corners, and the window moves with it. The weak-inversion follower's
offset depends on temperature and process, while the reference branches only match it at tt (see the note on the
follower offset). The saturation margin of the integrator tail and of the comparator tails is under 50 mV at ss,
1.62 V, −20 C, because the pair's gates sit near 0.3 V. AMP_OK chatters for a few microseconds when the mean crosses a
threshold slowly, because the comparators have no hysteresis and see the 4f ripple.
