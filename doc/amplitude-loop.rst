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

ERR is the integrator's node. The error current flows into C_agc in series with the zero resistor R_z, so the
integrator needs no input pair. C_agc is 19 PMOS devices of W = L = 20 µm in accumulation, about 60 pF: the gates are
ERR, and sources, drains and n-well are R_z's upper node, so the capacitance stays within about 10 % over ERR's range
and only the well's junction, a few pF, hangs on that node. An NMOS capacitor would put its channel's depletion
capacitance to the substrate across R_z (see the note on the NMOS integrating capacitor). R_z is three poly units of
L = 33 µm, about 100 kΩ. Each trim output is a fixed 8.5 µA source from VBP (three 2 µA units and one of 2.5 µA) less
the drain current of an NMOS device (W = 2 µm, L = 4 µm) whose gate is ERR. When the amplitude is high, ERR rises, the
sink takes more current and the trim falls.

With HOLD high, ERR is connected to VPRE, the gate of two units of the trim device fed from five 2 µA units, so the
trim starts near 3.5 µA, the need of the settled macro at tt plus a little (see the power-down control's notes for
the needs at ss and ff), and R_z's upper node is held at VSS. With PD high, ERR and that node are held at VSS, and the
trim sources stop because ``peakdet`` pulls VBP to VDD. BIAS then charges ERR up to VPRE from the preset's 10 µA feed,
which takes about 5 µs by estimate (60 pF over 0.8 V at 10 µA), within the 6.4 µs of BIAS at a 20 MHz clock.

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
K_d, µA per unit of ln A           0.363     0.474     0.266     peakdet bench
R_z, kΩ                            101.3     109.3     92.3      agc bench
C_agc, pF                          60.8      61.5      59.9      agc bench
K_t, µS                            35.8      39.9      32.0      agc bench
k (gm·RK against the tail)         0.52      0.58      0.52      model bench
f_c / f for k = 1                  0.219     0.344     0.131     computed from the rows above
f_c / f for the k above            0.113     0.200     0.068     computed from the rows above
zero, kHz                          25.8      23.7      28.8      computed from the rows above
================================== ========= ========= ========= ====================================

The K_d, R_z, C_agc and K_t rows are from ``signoff sim`` runs of the peakdet and agc benches on the schematic, one
a corner, of 25 December; k is the model bench's exponent of gm·RK against the tail, from its last whole run. At
1 MHz the crossover lies between 68 kHz (ff) and 200 kHz (ss), between f/15 and f/5, and the zero lies 2.4 to 8.4
times below it. Above about f/3 the envelope's own lag within a cycle takes the phase that the zero gives, and the
response then depends on the phase of the oscillation at which a step lands. The ripple of the ERR current at 4f
is under 0.3 % of ln A, so the gain ripple is well under the plan's 0.3 %. No acquisition mode is used.

The agcstep bench steps the reference by 5 % on a settled loop, up and down at four phases a quarter cycle apart
(eight steps), and the worst overshoot is 12.48, 13.67 and 11.49 % at tt, ss and ff, against 20 % (agcstep, each
corner, extracted core, whole run of 25 December, 22:47). The same run gives a wake-up of 21.2, 24.7 and 28.8 µs.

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

agc bench (trim curve with ERR driven, trims into tail diodes beside the bias tree's base tail; ``signoff sim``, one
run a corner, schematic, 25 December, with the cell as it stands):

=============================== ======= ======= =======
figure                          tt      ss      ff
=============================== ======= ======= =======
err_trim_zero_v                 0.937   0.953   0.922
err_nom_v (2.4 µA)              0.877   0.899   0.854
err_trim_6u_v                   0.758   0.791   0.723
trim_gain_us                    35.8    39.9    32.0
rz_kohm                         101.3   109.3   92.3
cagc_pf                         60.8    61.5    59.9
trim_preset_ua                  3.59    3.57    3.61
sat_margin_mv                   110.8   95.1    125.7
=============================== ======= ======= =======

The margin is the worst of the devices on ERR (the reference group, its cascode, the mirror's copy and cascode)
and of the trim devices, at both ends of the trim range.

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
cascodes, which need a higher gate. The crossover spreads from 0.07·f to 0.34·f with K_d and k (see the small-signal model).
