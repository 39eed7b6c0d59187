Allpass section
===============

Each section is one CCCDTA (``cccdta``), its transresistor (``transres``) and a 20 pF capacitor of four
50 x 50 um ``cap_mim_m3_1`` units on the n input. The previous section's output arrives as two DC-free
copies, the direct one into p and the inverted one into n, so the current that the z copies sink is

    Iz = Ip - 2 In = Iin (s - a) / (s + a),   a = 1 / (Rn C)

and the section gives 90 degrees at a. The transconductor turns the z voltage into the differential current
of its pair, and copies of each side feed the output pins (x10), the next section (x0.5 of the difference)
and the peak detector (x1.2 of the difference).

Input loops
-----------

Each input X is a translinear loop of four W = 40 um, L = 1 um NMOS devices: two stacked diodes fed by a
PMOS source of IB1/2, the follower Mf and the sink Ms, so that Rn = 1 / (gm_f + gm_s). The follower's
drain current is folded at a node near 1.0 V through a grounded-gate PMOS into an NMOS diode. The copy of
Ms and the copy of the fold diode together carry Ifold + Iin exactly, and every copy into z is an NMOS of
the same 40 um2 unit; the gain of two is two units.

Pushing a current into X raises both the sink and the fold current. All-NMOS copies therefore add the p
and n currents with the same sign, and the subtraction of the allpass is made by feeding n with the
inverted copy of the previous section.

z node, servo and transresistor
-------------------------------

The z node sits near 0.41 V, set by the flipped follower that holds VR. A PMOS source delivers 3 Ifold
into z, the DC of the copies, and a second one delivers 6 uA from IB2. A servo sinks that excess: a
weak-inversion NMOS pair compares the level-shifted z with the level-shifted VR and integrates on 5 pF into
the gate of a long NMOS sink. The excess does not scale with IB1 because the largest DC that the previous
section can feed in (half of a fully switched tail) does not either; with an excess that scaled with IB1
the two sections latched with both pairs switched at IB1 = 2 uA. While HOLD is high (the sequencer's BIAS
state) the servo runs with a tail about forty times larger, so z has settled when the loop is released. In
operation its unity gain lies near 30 kHz, which costs about 2 degrees of phase at 0.7 MHz.

The transresistor is one NMOS in triode between z and VR, W = 1.45 um, L = 4 um. Its gate bias is the gate
of a replica of the transconductor's input device, biased from the untrimmed IB2 with its source on VR, so
RK tracks the pair's gm to first order. The gate is fed through two long PMOS devices in series (several
megohms) and coupled to z through 200 fF of MIM capacitance. Against the gate's own capacitance this drives
the gate at about 0.7 vz, which cancels most of the quadratic term of the triode characteristic, body
effect included. Without the coupling the section's output HD2 was -27 dBc at a 1 uA drive; with it,
-40 to -46 dBc (schematic, tt).

Transconductor
--------------

The pair is W = 4 um, L = 1 um at 3 uA a side (gm near 45 uS), driven through PMOS followers of
L = 0.15 um that shift z and VR up by about 0.65 V. The follower length sets the balance of margins
between ss and ff. The tail is the sum of a fixed 3.6 uA from the bias tree and the amplitude loop's trim.
The loads are W = 4 um, L = 0.25 um PMOS diodes, and every copy uses the same length.

Measured figures
----------------

Small-signal, from the section bench on the schematic with IB1/2 = 3 uA and a 6 uA tail:

======== ======= ======= ======= =====================================
corner   Rn      C       f90     excess phase at 1/(2 pi Rn C)
======== ======= ======= ======= =====================================
tt       6.44 k  20.6 pF 1.00 M  12.4 degrees
ss       5.82 k  23.0 pF 0.99 M  12.4 degrees
ff       7.34 k  18.3 pF 0.99 M  12.2 degrees
======== ======= ======= ======= =====================================

The excess phase is far above the 1.4 to 3 degrees of the plan. Most of it is the z node's pole (RK near
55 kohm against the drains of seven 40 um copies and the gate coupling), and the rest the poles of the fold
diodes. It lowers the frequency by about 17% below 1/(2 pi Rn C) and is common to both sections, so it
moves the tuning curve but not the quadrature.

The cccdta bench gives an n-to-p gain ratio of 1.9997 and a transconductor HD3 of -35.8 dBc at the low
trim end (3.6 uA tail) and -59.8 dBc at the high end (9.6 uA), each for a 1 uA swing of one side
(schematic, tt). The low end misses the plan's -46 dBc per block; see the open items.
