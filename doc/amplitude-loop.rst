Amplitude loop
==============

The amplitude loop measures the oscillation's amplitude as the sum of the squares of two quadrature currents,
compares it with the same sum formed from a DC reference, and integrates the difference on C_agc. The integrator's node
sets the two trim currents that are added to the transconductor tails. The loop consists of three leaf cells:
``peakdet`` (the detector and its reference), ``agc`` (the integrator and the trim) and ``wincomp`` (the window
comparator).

Detector
--------

Each detector input Dk receives a DC-free current of 2 µA peak and passes it through five unit poly resistors to a
common node VC, so the input node swings about 0.13 V around VC. The node drives the gate of one NMOS squarer
(W = 1 µm, L = 20 µm, source at VSS) biased in strong inversion by VC, which is the gate of a diode ten squarers wide.
With square-law devices the four squarers of the signal group carry

    I_S = 4·k·Vov² + k·R²·(d0² + d90² + d180² + d270²) = 4·k·Vov² + 2·k·R²·A²

because d180 = −d0, d270 = −d90 and d0² + d90² = A². The sum has no ripple, its odd terms and the input offsets
cancel in pairs, and it does not depend on frequency. Three reference groups of four squarers form the same sum at a
DC amplitude: their gates sit at VC + v, VC − v, VC and VC, where v is tapped from two resistor strings that carry
IREF/5 = 2 µA up and down from VC. The taps at 4.5, 5 and 5.5 units give the lower window edge, the target and the
upper window edge (0.9, 1.0 and 1.1 of the target amplitude). Because the strings and the inputs are made of the same
unit, the balance does not depend on R, k or Vov. It depends on IREF and on the squarers' deviation from the square
law, which the bench finds to be under 1 %.

The signal group's current is mirrored by a cascoded PMOS mirror (W = 80 µm, L = 5 µm) to three outputs. ERR receives
I_S less the reference group's current, LOW receives I_S less the lower edge's group and HIGH receives I_S less the
upper edge's group. Every group drain sits under its own NMOS cascode on VCN, so the comparison does not move with the
output node. The plus and minus reference currents are cascoded too. VPC comes from a PMOS diode fed straight from
IREF, and VCN from a copy of that branch, so every bias of the detector starts as soon as IREF flows.

Integrator and trim
-------------------

ERR is the integrator's node. The error current flows into C_agc (30 pF) in series with the zero resistor R_z (three
poly units of L = 55 µm, about 172 kΩ at tt), so the integrator needs no input pair. Each trim output is a fixed 8.5 µA
source from VBP (three 2 µA units and one of 2.5 µA) less the drain current of an NMOS device (W = 2 µm, L = 4 µm) whose
gate is ERR. When the amplitude is high, ERR rises, the sink takes more current and the trim falls.

With HOLD high, ERR is connected to VPRE, the gate of two units of the trim device fed from five 2 µA units, so the
trim starts near 3.5 µA, the need of the settled macro at tt plus a little (see the power-down control's notes for
the needs at ss and ff), and the lower plate of C_agc is held at VSS. The trim source, the preset and R_z were last changed for the burst mode at ss (see the
amplitude loop's note on the burst mode at ss, which also holds the earlier values). With PD high, ERR and the lower
plate are held at VSS, and the trim sources stop because ``peakdet`` pulls VBP to VDD. BIAS then charges ERR up to VPRE
from the preset's 10 µA feed, which takes about 2.5 µs by estimate (30 pF over 0.8 V at 10 µA).

Window comparator
-----------------

LOW and HIGH are high-impedance current-comparison nodes. LOW rises when the amplitude passes 0.9 of the target and
HIGH rises when it passes 1.1. AMP_OK is the NOR of the inverted LOW, HIGH and PD, through a two-inverter buffer. Both
nodes are pulled to VSS in power-down, so that no gate input floats. The comparators have no hysteresis,
so AMP_OK can toggle more than once while the amplitude passes slowly through a window edge. READY's 8-clock filter
hides this.

Ports
-----

Ports are listed in netlist order.

``peakdet``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
IREF     input     10 µA from the bias tree into five 2 µA NMOS units
D0       input     detector input, DP of section 1
D90      input     detector input, DP of section 2
D180     input     detector input, DM of section 1
D270     input     detector input, DM of section 2
PD       input     high: IREF to VSS, VBP to VDD
ERR      output    signal current less the reference group's current
LOW      output    signal current less the lower edge's group
HIGH     output    signal current less the upper edge's group
VBP      output    PMOS bias gate, 2 µA per W = 16 µm, L = 2.5 µm unit
======== ========= =====================================================

``agc``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
VBP      input     from ``peakdet``
PD       input     high: ERR and C_agc discharged
HOLD     input     high: ERR held at the preset, R_z shorted
ERR      inout     integrator node, from ``peakdet``
TRIM1    output    trim current into the tail pin of section 1
TRIM2    output    trim current into the tail pin of section 2
======== ========= =====================================================

``wincomp``

======== ========= =====================================================
port     direction use
======== ========= =====================================================
VDD      supply
VSS      supply
PD       input     high: LOW and HIGH pulled low, AMP_OK low
LOW      input     from ``peakdet``
HIGH     input     from ``peakdet``
AMP_OK   output    high while the amplitude lies inside the window
======== ========= =====================================================

In the macro the three cells are connected by the nets err, low, high and vbp:

.. code-block:: spice

   xpk VDD VSS iref d0 d90 d180 d270 enb err low high vbp peakdet
   xagc VDD VSS vbp enb hold err itl1 itl2 agc
   xwin VDD VSS enb low high amp_ok_int wincomp

Small-signal model
------------------

The plant obeys d(ln A)/dt = ω·(G − 1) with G = (tail / 6 µA)^k, k between 0.5 and 1. The detector gives K_d of
error current per unit of ln A, the integrator node has the impedance R_z + 1/(s·C_agc), and the trim gives K_t of
tail current per volt, so above the zero the crossover is

    f_c / f = K_d · R_z · K_t · k / 6 µA

================================== ========= ========= ========= ====================================
quantity                           tt        ss        ff        run
================================== ========= ========= ========= ====================================
K_d, µA per unit of ln A           0.366     0.475     0.262     peakdet bench
R_z, kΩ                            68.6      109       92.3      agc bench
C_agc, pF                          29.9      33.4      26.6      agc bench
K_t, µS                            31.9      33.1      33.0      agc bench
f_c / f for k = 1                  0.133     0.286     0.133     computed from the rows above
zero, kHz                          78        44        65        computed from the rows above
================================== ========= ========= ========= ====================================

The tt column has R_z of three units at L = 22 µm (agc bench, tt). The ss and ff columns are from the earlier
units at L = 33 µm and were not rerun. The cell now has units of L = 66 µm, about 206 kΩ at tt, chosen by the agcstep bench (see
agc_stability in the attempts); this table was not rerun with them.

At 1 MHz the crossover lies between 67 kHz (ff, k = 0.5) and 286 kHz (ss, k = 1), so it spreads around f/10 by the
spread of K_d, which follows k·R² of the squarers. The zero lies 1 to 6.6 times below the crossover. At ff with
k = 0.5 it falls near the crossover, which leaves about 45 degrees before other lags. The ripple of the ERR current at 4f is under 0.3 % of ln A, so the gain ripple is
well under the plan's 0.3 %. No acquisition mode is used.

Measured figures
----------------

Every figure below was printed by ``signoff sim`` on the schematic netlists, one run per bench and corner (tt: 1.8 V,
27 C; ss: 1.62 V, −20 C, resistors and capacitors high; ff: 1.98 V, 85 C, low). The bias tree is fed from the host's
cascode sources, IB1 = 6 µA and IB2 = 10 µA.

peakdet bench (four test currents of 2 µA peak behind 75 fF, balance from two amplitudes, 2.0 and 2.2 µA, with ERR
held at 0.95 V and the comparison nodes at VDD/2). The set point is the amplitude at which the error current is zero,
in % of the 10 µA target. The detector figure is the same balance against the IREF that the cell receives.

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
iref_ua (from the bias tree)    10.64   9.70    13.24
setpoint_0p7_pct                5.82    −3.77   31.77
setpoint_1p0_pct                5.95    −3.63   31.90
setpoint_1p4_pct                6.19    −3.36   32.14
detector_0p7_pct                −0.49   −0.82   −0.48
detector_1p0_pct                −0.37   −0.67   −0.38
detector_1p4_pct                −0.15   −0.40   −0.20
kd_ua_per_ln                    0.366   0.474   0.262
ripple_pct (of ln A, p-p)       0.15    0.24    0.06
input_swing_v (peak)            0.129   0.139   0.117
window_low_pct                  −4.59   −13.44  19.01
window_high_pct                 16.26   5.88    44.59
sat_margin_mv                   129     56      3.4
=============================== ======= ======= =======

The window figures are static estimates from the same balance, in % of the 10 µA target, so they carry IREF's error
as well.
The table is of an earlier revision. With the VPC diode MPPC at W = 1.25 µm the peakdet bench gives a margin of
99.8, 82.6 and 113.2 mV and set points at 1.0 MHz of -0.46, -0.95 and -0.09 % at tt, ss and ff (peakdet bench,
each corner, schematic, 25 December).

agc bench (trim curve with ERR driven, trims into tail diodes beside the bias tree's base tail):

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
err_trim_zero_v                 0.900   0.906   0.936
err_nom_v (2.4 µA)              0.834   0.844   0.870
err_trim_6u_v                   0.685   0.680   0.745
trim_gain_us                    31.9    33.1    33.0
rz_kohm                         68.6    109     92.3
cagc_pf                         29.9    33.4    26.6
trim_preset_ua                  2.43    1.94    3.48
sat_margin_mv                   141     134     155
=============================== ======= ======= =======

The table above is of an earlier revision. The cell as it stands (8.5 µA trim sources, preset diode W = 8 µm,
R_z units at L = 55 µm) gives, in the whole run of 25 December, 01:36 (agc bench, schematic):

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
err_trim_zero_v                 0.936   0.952   0.922
err_nom_v (2.4 µA)              0.876   0.899   0.854
err_trim_6u_v                   0.757   0.790   0.722
trim_gain_us                    35.7    39.8    31.9
rz_kohm                         167     180     152
cagc_pf                         29.9    33.4    26.6
trim_preset_ua                  7.79    7.81    7.77
sat_margin_mv                   142.5   121.0   150.7
=============================== ======= ======= =======

With the detector's VPC diode at W = 1.25 µm (the agc bench loads the integrator with the detector, whose ERR and
VBP feed it) the whole run of 25 December, 02:42 gives a margin of 110.8, 95.1 and 125.7 mV at tt, ss and ff (agc bench,
schematic); the other figures of the table move by under 0.3 %.

In the earlier table the tt column is the run with the L = 22 µm zero resistor units; ss and ff were run with
the earlier L = 33 µm units. The margin is the worst of the devices on ERR (the reference group, its cascode, the mirror's copy and cascode) and
of the trim devices, at both ends of the trim range. These runs were made before the detector's VCN was moved to the
VPC branch, which changed the detector's figures by under 0.02 %.

wincomp bench (amplitude ramped from 0.8 to 1.25 of the target and back over 88 µs, edges averaged over the two
directions; the ramp is scaled by the measured IREF). The offsets are the edges less 90 % and 110 % of the detector's
own target IREF/5, in % of the amplitude; a third of the half-window is 3.33 %.

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
iref_ua (from the bias tree)    10.64   9.70    13.24
lower_threshold_pct (of 10 µA)  94.92   86.38   118.47
upper_threshold_pct (of 10 µA)  115.83  105.36  144.60
offset_lo_pct                   −0.74   −0.97   −0.52
offset_hi_pct                   −1.08   −1.40   −0.78
ramp_lag_pct (half the spread)  3.88    3.40    4.59
sat_margin_mv                   128     110     146
=============================== ======= ======= =======

The ramp lag is half the difference between the edges found on the rising and the falling ramp. It comes from the
comparison nodes' capacitance at this ramp rate of about 1 % per µs and cancels in the average.

Known limitations
-----------------

Over 20 mismatch samples at ss the set point spreads with a sigma of 7.19 %, most of it from IREF (sigma 0.68 µA),
and the detector's own balance with a sigma of about 3.4 % (peakdet bench, ss, 20 samples). The squarers' offsets and
the signal mirror's copy error both act against a pedestal that is larger than the signal term.

The amplitude follows IREF exactly, and the bias tree's IREF is 6 % high at tt, 3 % low at ss and 32 % high at ff
(see the note on the reference current), so the set point rows miss although the detector alone holds 1 %. The
cascodes of the reference currents have 3.4 mV of margin at ff, 1.98 V, 85 C, because VCN is shared with the squarer
cascodes, which need a higher gate. The crossover spreads from 0.07·f to 0.29·f with K_d, and C_agc is limited by area. In one closed-loop run of the
macro at tt (agcstep, schematic, with the macro connected to the new ports and the detector copies at 1.0), the
amplitude settled at 9.84 µA and moved to 10.21 µA after the 5 % reference step, but it rang on the way with an
overshoot of 4.3 times the step, so the loop is underdamped at tt and the proportional gain must come down.
