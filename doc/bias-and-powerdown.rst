Bias tree and power-down control
================================

The bias tree (``biastree``) copies the two host bias currents into every block of the macro, and the power-down control (``pdctl``) turns it on and off, presets the capacitors of both allpass sections and drives the READY and AMP_OK pins. Both are transistor schematics from nfet_01v8 and pfet_01v8 in ``xschem/``.

Bias tree
---------

IB1 and IB2 enter through series nmos switches into wide-swing cascode mirrors. The input current flows into the drain of a cascode whose gate is the common bias VCN, and the mirror gate is taken from that drain, so each pin sits one gate-source voltage above VSS (0.55 to 0.74 V) and the host's cascode source keeps its headroom. Every nmos output repeats the bottom device and has its own cascode on VCN, so it holds its current down to 0.4 V, the lowest output voltage tested.

The IB1 mirror uses 20/4 um units (80 um^2), two in the input and one for each of IBP1 and IBP2, because the ratio of IBP1 to IBP2 sets the frequency match of the two sections. The IB2 mirror uses 4/2 um units at 1 uA: ten in the input, three for each of IBQ1, IBQ2, IBR1 and IBR2, one for IKP and two to feed the pmos sources.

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
IKP        sink    0.1 x IB2, the start-kick current in pdctl
=========  ======  =========================================================

Apart from the pins and the outputs, the tree draws 5 uA for the pmos input, the start-up feed and the two cascode bias branches (by design, not measured).

The figures below come from the biastree testbench on the schematic, one run at each corner (tt 1.8 V 27 C, ss 1.62 V −20 C, ff 1.98 V 85 C). The host sources are pmos cascode mirrors, every sink is loaded by a pfet diode W = 8 um, L = 1 um and every source by an nfet diode W = 4 um, L = 2 um. Ratios are taken to the measured pin current. The saturation margin is the least Vds − Vdsat of the cascodes, the mirror bottoms and the pmos copies at IB1 = 16 uA. The power-down leakage is the sum of the tree's supply, the pin currents and the current drawn through the sinks, averaged in a transient with ENA low.

===============================  ========  ========  ========
Figure                           tt        ss        ff
===============================  ========  ========  ========
IBP1 ratio at IB1 = 2 uA         1.0003    0.9998    1.0007
IBP1 ratio at IB1 = 6 uA         1.0001    0.9997    1.0005
IBP1 ratio at IB1 = 16 uA        1.0000    0.9993    1.0005
IBP1/IBP2                        1.0000    1.0000    1.0000
IBP1 change, 0.4 V to 1.1 V (%)  0.12      0.12      0.13
IBQ, IBR ratio                   0.9999    0.9989    1.0008
IKP ratio                        0.9977    0.9958    0.9993
ITL1, ITL2 ratio                 0.9994    0.9974    1.0014
IREF ratio                       0.9992    0.9972    1.0012
IB1 pin at 16 uA (V)             0.661     0.740     0.615
IB2 pin (V)                      0.610     0.673     0.552
IB2 pin below VDD − 0.35 V (mV)  840       597       1078
worst saturation margin (mV)     103       103       101
power-down leakage (nA)          1.09      0.98      1.33
ITL1 within 1% after ENA (us)    0.40      0.44      0.38
===============================  ========  ========  ========

IBP1/IBP2 is exactly one here because no mismatch was simulated. Its spread is set by the 80 um^2 output units and still needs a mismatch run.

Power-down control
------------------

ENA is BIAS_EN and not PD, and ENB is its complement, each from a buffer that drives the bias tree's switches and the amplitude loop's presets. HOLD is ENA and not RUN, so it is high in the sequencer's BIAS state. All logic is static CMOS with L = 0.35 um, because minimum-length gates leak nearly 1 uA at ff and 85 C. READY and AMP_OK are buffered by two inverters, the last with a 5/12 um pair sized for 1 pF.

While ENB is high, a 2/0.5 um nfet on each of N1 and N2 holds the capacitor at VSS. While HOLD is high, a pmos copy of the 1 uA in IKP flows through a small pmos switch into N1, which lifts N1 by that current times the section's input resistance. When RUN rises the switch opens and the step is released into the loop as the start kick. N2 carries only its off discharge switch while running. The IKP diode is pulled to VDD in power-down so that the copy is off even without the bias tree's sink.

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
IKP           inout   pmos diode for the 1 uA kick current from the bias tree
============  ======  =======================================================

The figures below come from the pdctl testbench on the schematic, one run at each corner. The inputs have 1 ns edges through 1 kohm. The bias tree itself is the load of ENA and ENB and the source of IKP. N1 and N2 each carry four 50 x 50 um cap_mim_m3_1 units and an nfet diode W = 40 um, L = 1 um fed with 3 uA from a pfet source. The logic checks sample every output in each of the input states and give 1 when all are within 10% of the right rail. The kick is N1 − N2 averaged at the end of HOLD, and the discharge time runs from ENB at half supply to N1 below 10 mV. Edge times are from input to output at half supply and from 10% to 90%.

===============================  ========  ========  ========
Figure                           tt        ss        ff
===============================  ========  ========  ========
ENA, ENB, HOLD, READY, AMP_OK    1         1         1
kick (mV)                        11.8      10.1      13.8
N1 − N2 after release (mV)       0.0       0.0       0.0
quiescent level of N1, N2 (V)    0.528     0.581     0.466
N2 within 10 mV after ENA (us)   3.87      4.67      3.15
N2 switch leakage (pA)           0.14      0.002     6.6
N1 discharge (ns)                94        108       88
READY rise, delay (ns)           1.67      2.54      1.29
READY fall, delay (ns)           1.31      1.59      1.14
READY rise time (ns)             2.33      3.68      1.90
READY fall time (ns)             1.29      1.37      1.30
AMP_OK rise time (ns)            2.42      3.68      1.83
supply with PD high (nA)         0.10      0.10      0.14
===============================  ========  ========  ========

The kick is 10 to 14 mV rather than 8 mV because the stand-in diode has about 12 kohm at 3 uA against the section's 8 kohm. The stand-in also takes 3.2 to 4.7 us to charge its capacitor from VSS after ENA, which is longer than the 3.2 us that a BIAS state of 64 clocks lasts at 20 MHz. The section's own input drives harder when its node is low, so the wakeup bench must confirm that N1 and N2 have settled before RUN. BIAS now lasts 128 clocks, 6.4 us at 20 MHz.
