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

Section bench, schematic, IB1 from the bias tree at 6 uA (margins at 16 uA), nominal trim, next section
and detector as loads. The pin skew is the angle between OUTA and the inverted OUTB at 1 MHz. With two
equal sections it is about the quadrature error of the macro, whose four outputs alternate between OUTA
and OUTB.

====== ======= ======== ======== ========== ========= ========= ============ ============== ==========
corner Rn      C        f90      gain f90   excess    margin    id DC        servo, 0.7 MHz pin skew
====== ======= ======== ======== ========== ========= ========= ============ ============== ==========
tt     5.96 k  20.6 pF  0.955 M  1.001      23.6 deg  116.0 mV  -121.4 nA    0.59 deg       0.66 deg
ss     5.82 k  23.0 pF  0.927 M  0.921      18.3 deg  53.0 mV   33.9 nA      0.47 deg       0.78 deg
ff     5.55 k  18.3 pF  1.054 M  1.046      32.4 deg  125.5 mV  -95.0 nA     0.71 deg       0.94 deg
====== ======= ======== ======== ========== ========= ========= ============ ============== ==========

Over 20 mismatch samples at ss (section bench, schematic), the phase at 1 MHz spreads from -105.2 to -86.8
degrees (sigma 4.78 degrees), Rn from 5.08 to 6.61 kohm (sigma 7.4%), 1/(2 pi Rn C) with a sigma of 7.6%,
the pin skew from 0.47 to 1.14 degrees, the residual DC from -177 to 384 nA, and the worst margin falls to
-175 mV on one sample. An allpass section turns a relative error of its corner frequency into the same
error of its phase in radians, so 7.6% accounts for 4.4 of the 4.78 degrees. The spread is that of Rn.
Rn is set by the four 40 um2 NMOS devices of each translinear loop, which work in weak inversion. At the
kit's mismatch slope the loop's threshold error has a sigma near 1.9 mV, about 5% of current, and the
64 um2 quiescent sources add about 2% each. This is arithmetic and was not simulated device by device. A
sigma near 0.7 degree needs the loop devices and their sources several times larger, and was not tried.

Transres bench, schematic, 1 uA at 1 MHz:

====== ========= ========= ========= ==========
corner RK        HD2       HD3       margin
====== ========= ========= ========= ==========
tt     27.0 k    -57.7 dBc -69.4 dBc 144.8 mV
ss     25.9 k    -61.1 dBc -63.7 dBc 110.0 mV
ff     25.9 k    -53.6 dBc -74.3 dBc 157.4 mV
====== ========= ========= ========= ==========

cccdta bench, schematic, 1 uA a side, every copy into its real load:

====== ======== ============ ============ ============= =========== =========== ========
corner gain two copy error   HD3 low trim HD3 high trim section HD2 section HD3 pin skew
====== ======== ============ ============ ============= =========== =========== ========
tt     1.9998   1.62% (DP)   -42.7 dBc    -54.0 dBc     -36.2 dBc   -41.3 dBc   0.65 deg
ss     1.9997   1.18% (DP)   -43.6 dBc    -55.0 dBc     -33.7 dBc   -42.2 dBc   0.78 deg
ff     1.9998   2.84% (OUTA) -41.1 dBc    -54.2 dBc     -44.1 dBc   -40.5 dBc   0.93 deg
====== ======== ============ ============ ============= =========== =========== ========

The HD3 columns for the trim ends drive z alone. The section columns drive p and n, so they include the
translinear input, and they are read on OUTA.

Open points
-----------

The excess phase (18 to 32 degrees) is larger than the first cut's 12 degrees. Most of it is the bank
diode's gate node: the pin, detector, next-section and sense copies hang on a diode of 3 uA, a pole near 6
to 10 MHz, and the fold node and the NMOS bank add a few degrees each. The same pole makes the low trim
end's HD3: the bank current is 1.8 +- 1 uA there, and the gate node's capacitive current follows the
logarithm of it.

Every output copy reads 1.2 to 2.8% below its ratio at 1 MHz (cccdta bench). At DC the gm ratios of the
pin and detector copies are within 0.2% of their sizes (operating point at ff), so the loss is dynamic and
common to both halves of each output. The PMOS half of XP and XN is one W = 10 um device against a
W = 20 um diode, and it reads 3.8% high at DC at ff, which hides the same loss on those two outputs. Both
are listed as open items with their attempts.
