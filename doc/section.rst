Allpass section
===============

Each section is one CCCDTA (``cccdta``), its transresistor (``transres``) and a 20 pF capacitor of four
50 x 50 um ``cap_mim_m3_1`` units on the n input. The previous section's output arrives as two DC-free
copies, the direct one into p and the inverted one into n, so the current that the z copies sink is

    Iz = Ip - 2 In = Iin (s - a) / (s + a),   a = 1 / (Rn C)

and the section gives 90 degrees at a. The transconductor turns the z voltage into a differential current,
and one cascoded copy bank of each side feeds the output pin (x10), the next section (x0.5 of the
difference) and the peak detector (x1 of the difference).

Input loops
-----------

Each input X is a translinear loop of four W = 40 um, L = 1 um NMOS devices: two stacked diodes fed by a
PMOS source of IB1/2, the follower Mf and the sink Ms, so that Rn = 1 / (gm_f + gm_s). The follower's
drain current is folded at a node near 1.0 V through a grounded-gate PMOS into an NMOS diode. The copy of
Ms and the copy of the fold diode together carry Ifold + Iin exactly, and every copy into z is an NMOS of
the same 40 um2 unit. The gain of two is two units.

The quiescent sources are PMOS of 64 um2 (W = 32 um, L = 2 um) and 128 um2 for the fold. They are not
cascoded, because the stacked diodes leave 0.14 V across the stack source at ss, 1.62 V, -20 C and
IB1 = 16 uA.

z node and its balance
----------------------

z sits on VR, near 0.5 V at tt, so the z copies work at nearly the drain voltage of their diodes. The DC
that the z copies sink is set by the fold sources: the copy of Ms and the copy of the fold diode together
carry 2 Iq of each loop, the p loop once and the n loop twice, so the sinks carry the DC of Mpfp and twice
that of Mpfn. z's quiescent source Mpz is built from the same W = 32 um, L = 2 um units as those sources and
as Mpr, six of them for 6 Iq, and its grounded-gate cascode runs at the density of the fold's common-gate
devices, so Mpz sees the fold sources' Vsd at every IB1. The balance then holds by construction, and only
the mismatch of these units and the copies' residual channel-length modulation is left for the correction.

Transconductor
--------------

A PMOS pair (W = 40 um, L = 0.25 um, each well on its own source) takes z and VR directly. Each side has
its own tail of 1.5 times ITAIL, and an 8 kohm ``res_high_po`` between the two sources degenerates the
pair. The pair's drains are folded by NMOS sinks of 2 ITAIL and NMOS cascodes on VCN into the two PMOS
bank diodes, so each bank carries 0.5 ITAIL plus the signal: 3 uA at the nominal tail, 1.8 uA at the low
trim end. Each fold sink also carries a standing current of Iq/2, a copy of the p loop's bottom diode, so the
bank current, and with it the bank diodes' pole, follows IB1; the standing current cancels in every
push-pull output. The tail is the bias tree's fixed 3.6 uA plus the amplitude loop's trim, mirrored three
times.

Copy bank
---------

Each side's bank is a PMOS diode of two W = 10 um, L = 1 um units with a low-voltage cascode on VCP, and
copies of the same unit, each with its own cascode. A copy of each side into an NMOS bank of two
W = 10 um, L = 2 um units (low-voltage cascode on VCN) gives the sinks. Every bank device, the diodes
included, is a whole number of these units (nf in the schematic, separate units in the layout), so no copy
compares a W = 10 um device with a W = 20 um one. Every output takes its own side from the PMOS bank and the
other side from the NMOS bank, so that

========== =========================================== ==================
output     content                                     structure
========== =========================================== ==================
OUTA, OUTB 5 I1 - 5 I2, 5 I2 - 5 I1                    ten PMOS units + five NMOS units
XP         0.5 I1 - 0.5 I2                             PMOS + NMOS unit
XN         0.5 I2 - 0.5 I1                             PMOS + NMOS unit
DP         I1 - I2                                     two units each
DM         I2 - I1                                     two units each
========== =========================================== ==================

The pins carry no DC and the same 10 uA peak as a single-ended copy of ten times one side. The pair is
driven from z alone, so its two drain currents share a common-mode part (the source nodes' well and
junction capacitance, and the even harmonics). A single-ended pin carried it, which turned OUTA against
OUTB by 2.25 degrees at tt and set the second harmonic at -29.8 dBc (see the note on the pin skew). The
push-pull pins cancel both.

Only their copies load the bank gates: the correction's sense is one more XP structure, and no dummy or
stack hangs on a diode.

VCP and VCN are narrow diodes fed from IB2, so the mirror devices sit about 0.2 V from their rail and the
pins comply from 0.6 to 1.2 V at 1.62 V.

z correction
------------

The correction senses one copy of exactly the structure that feeds the next section: a W = 10 um PMOS unit
of side 1 and a W = 10 um NMOS unit of side 2, each with its cascode, as XP is built. Their difference,
0.5 (I1 - I2), is integrated on S, five 5 pF MIM units. S drives the gate of an NMOS sink on z (W = 20 um,
L = 2 um, in weak inversion) degenerated by 440 kohm of ``res_high_po``. The transresistor's gate-shift
replica already sources 0.7 uA into z, so the sink carries that current at mid-range and the correction is
bipolar, about +-0.7 uA. S sits near 0.8 to 0.9 V at every corner on the schematic (section bench), and the
loop's unity gain is near 6 kHz, so it adds under 1.15 degrees at 0.7 MHz.

While RUN is low (power-down and BIAS) a transmission gate holds S at a replica of its mid-range voltage: a
copy of the sink at four times the width and a quarter of the resistance, fed four times the shift current
from IBQ. The section then leaves BIAS with its correction at the nominal balance. No fast mode is drawn.

Transresistor
-------------

The transresistor is two NMOS in triode between z and VR (W = 1.6 and 1.2 um, L = 2.8 um). Gate A sits at
VR plus the Vgs of an NMOS replica diode whose source is on VR. Gate B sits at z plus the Vgs of a matched
replica whose source is on z, so the gates differ by exactly the z voltage and the current is
K (VGA + VGB - 2 VT) v. Both replicas carry 0.7 uA from the untrimmed IB2, and their thresholds include
the body effect of the triode devices. In moderate inversion the quadratic terms of the two devices cancel
at a width ratio of 4:3 rather than 1:1. The replica current that enters z is the current that the correction's sink
carries at mid-range.

The replicas are NMOS while the transconductor's input devices are PMOS, so gm RK tracks through the
replica's overdrive only. The section gain at f90 varies from 0.91 (ss) to 1.03 (ff), inside the trim range.

Measured figures
----------------

Section bench, schematic, the section under test driven by a previous section's XP and XN and loaded by a
next section and the detector, IB1 from the bias tree at 6 uA (margins at 16 uA), nominal trim (whole run of
25 December, 12:40). The excess phase is the section's phase beyond 90 degrees at its own 1/(2 pi Rn C); the residual
is the DC of id read at the pins.

====== ======= ======== ========= ============================ ========= ========= ==============
corner Rn      C        f90       excess at 2, 9.4, 16 uA      margin    residual  correction phase
====== ======= ======== ========= ============================ ========= ========= ==============
tt     6.54 k  20.6 pF  0.960 M   5.2, 19.9, 27.9 deg          62.7 mV   1.3 nA    0.86 deg
ss     5.87 k  23.0 pF  0.984 M   4.1, 17.1, 24.6 deg          29.7 mV   -5.8 nA   0.66 deg
ff     7.49 k  18.3 pF  0.908 M   6.9, 23.8, 33.0 deg          48.9 mV   4.8 nA    1.12 deg
====== ======= ======== ========= ============================ ========= ========= ==============

The correction node sits at 0.81, 0.87 and 0.74 V at tt, ss and ff (IB1 = 6 uA), inside its range of about
0.45 to 1.25 V.

Transres bench, schematic, 1 uA at 1 MHz, same run:

====== ========= ========= ========= ==========
corner RK        HD2       HD3       margin
====== ========= ========= ========= ==========
tt     28.1 k    -57.1 dBc -64.5 dBc 143.0 mV
ss     25.5 k    -61.6 dBc -65.4 dBc 105.6 mV
ff     31.1 k    -48.9 dBc -65.2 dBc 149.1 mV
====== ========= ========= ========= ==========

cccdta bench, schematic, 1 uA a side, every copy into its real load, same run:

====== ======== ============ ============ ============= =========== =========== ========
corner gain two copy error   HD3 low trim HD3 high trim section HD2 section HD3 pin skew
====== ======== ============ ============ ============= =========== =========== ========
tt     1.9997   0.47%        -44.1 dBc    -52.7 dBc     -34.7 dBc   -41.5 dBc   0.12 deg
ss     1.9997   0.65%        -44.3 dBc    -54.0 dBc     -33.7 dBc   -41.6 dBc   -0.15 deg
ff     1.9997   0.87%        -42.1 dBc    -51.3 dBc     -36.8 dBc   -40.5 dBc   0.21 deg
====== ======== ============ ============ ============= =========== =========== ========

The HD3 columns for the trim ends drive z alone. The section columns drive p and n, so they include the
translinear input, and they are read on OUTA.

Open points
-----------

The excess phase at the top of IB1 (25 to 33 degrees on the schematic) comes mostly from the NMOS bank, a
second mirror behind the PMOS bank (about 21 degrees at 16 uA and tt), and from z's own node (about 11
degrees); the drawn core's wiring adds about as much again (model bench, extracted core). The z correction
reaches about 0.7 uA each way, which mismatch at ss exceeds in part of the samples (see the note on the
correction's range). Both are listed with their attempts.
