Bias tree and power-down control
================================

The bias tree (``biastree``) copies the two host bias currents into every block of the macro, and the power-down control (``pdctl``) turns it on and off, presets the capacitors of both allpass sections and drives the READY and AMP_OK pins. Both are transistor schematics from nfet_01v8 and pfet_01v8 in ``xschem/``.

Bias tree
---------

IB1 and IB2 enter through series nmos switches into wide-swing cascode mirrors. The input current flows into the drain of a cascode whose gate is the common bias VCN, and the mirror gate is taken from that drain, so each pin sits one gate-source voltage above VSS (0.55 to 0.74 V) and the host's cascode source keeps its headroom. Every nmos output repeats the bottom device and has its own cascode on VCN, so it holds its current down to 0.4 V, the lowest output voltage tested.

The IB1 mirror uses 20/4 um units (80 um^2), two in the input and one for each of IBP1, IBP2 and IBN, because the ratio of IBP1 to IBP2 sets the frequency match of the two sections. IBN feeds the replicas of the n node in the power-down control. The IB2 mirror uses 4/2 um units at 1 uA: ten in the input, three for each of IBQ1, IBQ2, IBR1 and IBR2 and two to feed the pmos sources.

The pmos sources (ITL1, ITL2, IREF) repeat a 4/1 um unit at 0.4 uA: five in the input, nine in each tail and 25 in the reference. Equal unit widths keep every copy in the same model bin. They are cascoded from VCP in the same wide-swing way, because the receiving diodes sit anywhere from 0.6 to 0.9 V while the input diode follows the pmos threshold.

VCN and VCP come from replica branches of 1 uA each. A cascode-sized diode sits on a long device with its gate on the same node (2/0.5 um on 0.5/4 um for the nmos, 10/0.25 um on 3/4 um for the pmos), which places the nmos mirror drains about 0.25 V above VSS and the pmos drains 0.28 to 0.39 V below VDD, and tracks the cascodes' body effect. The VCN branch is fed by a pmos copy of an uncascoded nmos output, so the tree cannot rest with VCN at zero: a dead VCN lets the input gate rise and that output then turns on. The wake-up part of the testbench starts from exactly this state.

ENA low opens both pin switches, pulls the nmos mirror gates and VCN to VSS and the pmos gates and VCP to VDD. The pins then float up to the host's supply and draw only the switches' leakage.

=========  ======  =========================================================
Port       Kind    Function
=========  ======  =========================================================
VDD, VSS   supply
IB1        input   2 to 16 uA from the host's pmos cascode source
IB2        input   10 uA from the host's pmos cascode source
ENA, ENB   input   bias on when ENA is high, ENB its complement
IBP1/2     sink    IB1/2 each, into the sections' translinear loops
IBQ1/2     sink    0.3 x IB2 each
IBR1/2     sink    0.3 x IB2 each
ITL1/2     source  0.36 x IB2 each, the fixed part of the tails
IREF       source  1.0 x IB2, the amplitude reference
IBN        sink    IB1/2, into the replicas of the n node in pdctl
=========  ======  =========================================================

Apart from the pins and the outputs, the tree draws 5 uA for the pmos input, the start-up feed and the two cascode bias branches (by design, not measured).

The figures below come from the biastree testbench on the schematic, one run at each corner (tt 1.8 V 27 C, ss 1.62 V −20 C, ff 1.98 V 85 C), made after IKP was replaced by IBN. The host sources are pmos cascode mirrors, every sink is loaded by a pfet diode W = 8 um, L = 1 um and every source by an nfet diode W = 4 um, L = 2 um. Ratios are taken to the measured pin current. The saturation margin is the least Vds − Vdsat of the cascodes, the mirror bottoms and the pmos copies at IB1 = 16 uA. The power-down leakage is the sum of the tree's supply, the pin currents and the current drawn through the sinks, averaged in a transient with ENA low.

===============================  ========  ========  ========
Figure                           tt        ss        ff
===============================  ========  ========  ========
IBP1 ratio at IB1 = 2 uA         1.0003    0.9998    1.0007
IBP1 ratio at IB1 = 6 uA         1.0001    0.9997    1.0005
IBP1 ratio at IB1 = 16 uA        1.0000    0.9993    1.0005
IBP1/IBP2                        1.0000    1.0000    1.0000
IBP1 change, 0.4 V to 1.1 V (%)  0.12      0.12      0.13
IBQ, IBR ratio                   0.9999    0.9989    1.0008
IBN ratio at IB1 = 16 uA         1.0000    0.9993    1.0005
ITL1, ITL2 ratio                 0.9994    0.9974    1.0014
IREF ratio                       0.9992    0.9972    1.0012
IB1 pin at 16 uA (V)             0.661     0.740     0.615
IB2 pin (V)                      0.610     0.673     0.552
IB2 pin below VDD − 0.35 V (mV)  840       597       1078
worst saturation margin (mV)     103       103       101
power-down leakage (nA)          1.32      1.19      1.57
ITL1 within 1% after ENA (us)    0.40      0.44      0.38
===============================  ========  ========  ========

IBP1/IBP2 is exactly one here because no mismatch was simulated. Its spread is set by the 80 um^2 output units and still needs a mismatch run.

Power-down control
------------------

ENA is BIAS_EN and not PD, and ENB is its complement, each from a buffer that drives the bias tree's switches and the amplitude loop's presets. HOLD is ENA and not RUN, so it is high in the sequencer's BIAS state. All logic is static CMOS with L = 0.35 um, because minimum-length gates leak nearly 1 uA at ff and 85 C. READY and AMP_OK are buffered by two inverters, the last with a 5/12 um pair sized for 1 pF.

While HOLD is high, C1 and C2 are preset to a voltage, and no current is forced into N1. The IBN sink of the bias tree (IB1/2) flows through MQS into MQD, a 32/2 um pmos diode like the section's Mpr, only while HOLD is high. MQD's gate feeds two replicas of the section's n-side input loop, built unit for unit from the section's devices: Mpbn (32/2) into the Md2 and Md1 stack (40/1 each), Mpfn (64/2) into the follower Mf and the fold, and the sink Ms (40/1) on the replica's X node. C2's replica gives the n node's quiescent voltage at every corner and IB1. C1's replica receives IB1/4 more through a 16/2 copy, which lifts its X node by about nUT/4 relative to C2's. Each X node drives its capacitor through a 10/0.5 um nfet switch on HOLD; both switches are equal, so their charge injection cancels in the kick. When RUN rises the switches open, the replicas' current stops (MQU pulls the pmos gate to VDD) and the kick is left on the capacitors as a voltage step.

While ENB is high, a 2/0.5 um nfet on each of N1 and N2 holds the capacitor at VSS, so every power-down ends with both capacitors at a defined level. The replicas recharge them within BIAS (n_charge_us below). The amplitude loop's integrator is defined in power-down too: ERR and the lower plate of C_agc are pulled to VSS. The detector holds no charge. The z servos of the sections are reset by the core once its reset input is driven by ENB.

The trim preset holds ERR at VPRE during BIAS. VPRE is now the drain of two units of the trim device (W = 2 um, L = 4 um) fed by five 2 uA units from VBP, so the trim starts at 8.5 − 5 = 3.5 uA (scaled by IREF), near the 3.4 uA that the settled macro needs at tt. The agc bench gives a preset of 3.59, 3.57 and 3.61 uA at tt, ss and ff, with a margin of 110.8, 95.1 and 125.7 mV (schematic). The preset before gave 7.8 uA at every corner. It does not yet follow the corner (see the known limitations).

============  ======  =======================================================
Port          Kind    Function
============  ======  =======================================================
VDD, VSS      supply
PD            input   macro power-down, high active
BIAS_EN       input   sequencer output
RUN           input   sequencer output
READY_IN      input   sequencer output
AMPOK_IN      input   window comparator output
ENA, ENB      output  bias enable and its complement
HOLD, HOLDB   output  high (low) in the sequencer's BIAS state
READY         output  pin driver
AMP_OK        output  pin driver
N1, N2        inout   capacitor nodes of the two sections
IBN           inout   IB1/2 from the bias tree into the replicas' pmos diode
============  ======  =======================================================

The figures below come from the pdctl testbench on the schematic, one run at each corner. The inputs have 1 ns edges through 1 kohm. The bias tree itself is the load of ENA and ENB and the source of IBN, fed from the host's pmos cascode sources with 6 uA into IB1. N1 and N2 each carry four 50 x 50 um cap_mim_m3_1 units and the section's sink Ms (nfet 40/1 diode) fed IB1/2 by a copy of the section's Mpr. The logic checks sample every output in each of the input states and give 1 when all are within 10% of the right rail. The kick is N1 − N2 averaged at the end of HOLD, which is the step that the release leaves on the capacitors. The charge time runs from BIAS_EN to N2 within 10 mV of its held level, and the discharge time from ENB at half supply to N1 below 10 mV.

===============================  ========  ========  ========
Figure                           tt        ss        ff
===============================  ========  ========  ========
ENA, ENB, HOLD, READY, AMP_OK    1         1         1
kick (mV)                        6.73      5.90      7.79
N1 − N2 after release (mV)       0.0       0.0       0.0
held level of N2 (V)             0.525     0.579     0.464
N2 within 10 mV after ENA (us)   1.78      2.12      1.46
N2 switch leakage (pA)           0.14      0.002     6.6
N1 discharge (ns)                88        101       81
READY rise, delay (ns)           1.67      2.54      1.28
READY fall, delay (ns)           1.31      1.59      1.14
READY rise time (ns)             2.37      3.66      1.83
READY fall time (ns)             1.28      1.37      1.30
AMP_OK rise time (ns)            2.46      3.68      1.88
supply with PD high (nA)         0.64      0.55      0.79
===============================  ========  ========  ========

The kick falls with temperature, as nUT does, and stays inside the project's 5 to 20 mV at every corner. Against the stand-in the held kick is about two thirds of the replicas' own difference, because Ms alone has twice the resistance of a section's n node. In the macro a section loads the replica as hard as the replica drives it.

Schematics
----------

``biastree`` and ``pdctl`` are drawn with wires: VDD at the top and VSS at the bottom, each mirror as a column from its gate bus to its output, repeated units as rows joined by their drain wire, labels only on the ports and on the bias nets (G1, G2, VCN, VCP, PA, PB, QG, VQ1, VQ2). Each device or row carries its size reason. The netlists that ``make netlist`` gives from the drawings were compared device by device with the netlists of the earlier grids after the intended changes (IKP out and IBN in for the bias tree, the kick current out and the replicas in for the power-down control): every device has the same model, sizes and junction areas, and every pin the same net.

Wake-up
-------

The wakeup deck now writes v(ready), and the wake-up measurement prints, besides the wake-up time, READY's rise after the release (t_ready_us), the largest absolute current of any output between the release and that rise (wake_peak_ua, project row wake_peak, at most 15 uA), and the time READY is high while any output's one-cycle amplitude lies outside 10 uA ± 10% (ready_outside_us, project row ready_window, at most 0). Both fail when the record has no ready column, when READY is already high at the release or when it never rises.

The figures below are from the wakeup deck on the extracted core with the schematic blocks above, 9.4 uA into IB1 and a 10 MHz clock (``signoff sim ... wakeup``). The first column is the design before this change. The next two are the design as it stands, with ERR held at VSS in power-down. The last is the step before, with ERR still pulled to VDD in power-down, which is the only run made at ff.

===============================  ========  ========  ========  ===========
Figure                           old, tt   tt        ss        ff, ERR VDD
===============================  ========  ========  ========  ===========
wake-up (us)                     27.7      21.2      no value  14.6
READY after release (us)         31.8 *    16.0      no rise   17.8
wake_peak (uA)                   67.3 *    51.4      no value  28.8
ready_outside (us)               --        9.55      no value  0
===============================  ========  ========  ========  ===========

These runs used the previous core. With the cccdta of this revision on the extracted core, the wakeup bench
gives wake-ups of 18.5, 20.9 and 22.1 us, wake_peak of 100.2, 87.7 and 68.7 uA and ready_outside of 1.16, 0
and 0 us at tt, ss and ff (wakeup, each corner, extracted core, whole run of 25 December, 12:40).

The starred figures of the first column were taken from its waveform and its t_ready_s measure by hand, because the earlier deck wrote no ready column. At tt the 5 MHz clock gives a wake-up of 33.3 us (wake_peak 51.4 uA, ready_outside 0) and the 20 MHz clock 28.8 us (51.4 uA, 46.5 us, with READY up 9.5 us after the release). At ss only the 20 MHz clock gives figures: 29.4 us, 96.1 uA and 67.9 us. At tt the same run with ERR pulled to VDD in power-down gave 21.7 us, 35.9 uA and 14.7 us.

At tt the largest current comes in the first 3 us of BIAS, while ERR climbs from VSS to its preset with the trim high and the replicas charge the capacitors from VSS. Through the rest of BIAS OUT0 and OUT180 sit at about −23 and +23 uA, because the presets stand about 6 mV above the level the sections settle to in the macro (see the note on the replica level). READY rises once at 16 us for about 1 us while the amplitude passes through the window after the release, and again later while the outputs settle at 9.0 to 9.6 uA against the 10 uA target, so ready_outside also counts the amplitude loop's set point error.

At ss the outputs sit at −27 to −15 uA through BIAS and, after the release, the macro settles into a state with −10 to +17 uA of DC on the pins and no regulated amplitude, so the wake-up measurement finds no settled output (see the note on the trim preset at ss). With ERR pulled to VDD in power-down the same corner had shown no output current in BIAS and a burst mode afterwards.

Reset in power-down
-------------------

``make rewake`` runs the macro at tt with a cold release at 1 us and a second release 2 us after a power-down pulse at 61 us, and compares each output's one-cycle amplitude 40 us after each release (the configuration rewake outside CI, limit 1%). With the z corrections preset while RUN is low, the worst output reads 9.960 uA after the cold release and 9.970 uA after the second, 0.1% apart (rewake, tt, extracted core, schematic blocks, 25 December). On the previous core, whose z servos kept their charge, the same check gave 5.6%.

Known limitations
-----------------

The trim preset is a fixed current, as before, only nearer the need at tt. The debug transients of the wakeup deck (extracted core, before this change) settle ERR at 0.847 V at tt, 0.835 V at ss and 0.848 V at ff, which with the agc bench's trim curves is a trim of about 3.4, 4.5 to 5 and 2.6 uA. The needed ERR is thus nearly a fixed voltage, while a current-defined VPRE moves against it (0.70 V at tt and 0.65 V at ff in the same runs). A replica that tracks the corner by construction needs a DC replica of the sections' gm·RK, which was not built.

wake_peak is missed at tt by the DC of BIAS and by the first microseconds of BIAS. ready_window is missed at tt by the settled amplitude's error. The wake-up at ss gives no value at 10 and 5 MHz, which the design before did not (26.0 us).
