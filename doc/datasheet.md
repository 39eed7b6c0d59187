# niaquad datasheet

niaquad is a four-phase current-mode sine oscillator hard macro for SKY130. It delivers four sine
currents of 10 uA peak at 0, 90, 180 and 270 degrees into the mixer inputs of a synchronous detector, at a
frequency of 0.7 to 1.4 MHz set by the bias current IB1. A power-down pin stops it and a wake-up sequencer
brings it back to a settled amplitude, flagged by READY. It is built from nfet_01v8, pfet_01v8 and
cap_mim_m3_1 of the sky130A PDK, with no trim.

The oscillator is a loop of two identical first-order current-mode allpass sections with inverted
feedback. Each section is a CCCDTA with a grounded 20 pF MIM capacitor on its n input and a two-MOSFET
transresistor RK on its z node, and gives 90 degrees at f = 1/(2 pi Rn C), where Rn is the translinear
input's resistance set by IB1. The loop oscillates where gm RK = 1. The transresistor's gate overdrive is a
replica of the transconductor's input device biased from IB2, so gm RK is a ratio of device sizes, and an
amplitude loop trims the transconductor tails for the residue.

## Block diagram

```
          IB1  IB2                          PD  CLK
           |    |                            |   |
        +--+----+---+                 +------+---+--------------+
        |  biastree |-----------------|  pdctl   | niaquad_seq  |
        +--+----+---+ ENA ENB HOLD IBN +--+------+--------------+
           |    |                        | presets     |     |
   IB1     |    | tails, RK bias         v           READY AMP_OK
     +-----v----v-----+    +id1      +----------------+
     |   section 1    |------------->|   section 2    |
     | cccdta+transres|<-------------| cccdta+transres|
     |   + 20 pF      |  -id2        |   + 20 pF      |
     +--+---------+---+  (inverted)  +--+---------+---+
        |         |                     |         |
      OUT0     OUT180                 OUT90    OUT270
        |  d0, d180                      |  d90, d270
        +---------> peakdet -> agc (tail trim) -> sections
                       \-> wincomp -> AMP_OK -> niaquad_seq
```

| block | view | function |
|---|---|---|
| cccdta | xschem | translinear current-differencing input, z mirrors of gain 1 and 2, z source of the fold sources' units, PMOS transconductor pair, cascoded copy bank to the pins, the next section and the detector, bipolar z correction preset while RUN is low |
| transres | xschem | two matched triode devices whose gates differ by a shift that follows z |
| biastree | xschem | cascode mirrors of IB1 and IB2, power-down gating of both pins, IB1/2 for the presets |
| peakdet | xschem | square-law detector: the sum of the squares of the four detector currents against the same sum of a reference |
| agc | xschem | current-mode integrator with a series-R zero, trimming both tails |
| wincomp | xschem | window comparator at -10% and +10% of the detector target, AMP_OK |
| pdctl | xschem | C1 and C2 preset from replicas of the n-side input loop, C1 10 mV above, integrator preset, 1.8 V logic drivers |
| niaquad_core | SPICE, drawn | both sections with their capacitors |
| niaquad | SPICE | the macro |
| niaquad_seq | SystemVerilog | wake-up sequencer with its clock gate |
| niaquad | Verilog-A | behavioural model for OpenVAF |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| IB1 | input | 2 to 16 uA into the pin, pin at 0.6 to 0.75 V | frequency; about 8.2 uA gives 1 MHz at tt |
| IB2 | input | 10 uA into the pin | loop gain, amplitude and detector reference |
| PD | input | 1.8 V logic | high: power-down, asynchronous reset of the sequencer, clock gated |
| CLK | input | 1.8 V logic, 5 to 20 MHz, 10 MHz nominal | sequencer clock |
| OUT0, OUT90, OUT180, OUT270 | output | 10 uA peak, compliance 0.6 to 1.2 V | sine currents into the mixer inputs |
| READY | output | 1.8 V logic | amplitude settled |
| AMP_OK | output | 1.8 V logic | window comparator, for test |

IB1 and IB2 must come from current sources with some headroom, such as the host's PMOS cascode outputs.
In power-down the pins are opened and draw only leakage.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -20 C | 27 C | 85 C |
| IB1 | 2 uA | | 16 uA |
| IB2 | | 10 uA | |
| CLK | 5 MHz | 10 MHz | 20 MHz |
| output node | 0.6 V | 0.9 V | 1.2 V |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high resistance and capacitance) and ff
(1.98 V, 85 C, low resistance and capacitance). CLK must be a logic signal: the power-down current was
measured with 1 ns edges, and a 10 MHz rail-to-rail sine on CLK raised it to 5.7 uA at ff (powerdown bench,
one run at ff), because the clock gate's input stage conducts near its threshold at every edge.

## Electrical characteristics

Figures are from one whole sign-off run of this revision (25 December 2026, 22:47, `.ci/run` in a fresh clone), unless a row
names another run. The source says which netlist made each figure: "extracted core" is the macro with both
sections and their capacitors simulated from the drawn core's capacitance-only extraction and the other
blocks from their schematics, "schematic" a block bench on the schematic netlists, "model" the Verilog-A
model with parameters measured at the same corner, "RTL" the sequencer in Icarus and "gates" the sequencer
after the stock flow. Open rows are missed and listed among the open items below.

| row | condition | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| IB1 for 1 MHz | | | 8.25 uA | 7.76 uA | 9.18 uA | extracted core |
| amplitude error, worst output (function, function_typ) | 1 MHz | 10% at tt, 20% | 0.78% | 0.41% | 1.31% | extracted core |
| THD, worst output (thd) | 1 MHz | -30 dBc | -36.29 dBc | -33.89 dBc | -35.15 dBc | extracted core |
| THD, stretch (thd_stretch) | 1 MHz | -40 dBc at tt | -36.29 dBc (missed) | | | extracted core |
| phase error between adjacent outputs | 1 MHz | | 0.94 deg | 1.89 deg | 0.41 deg | extracted core |
| phase error, stretch (phase_stretch) | IB1 = 8.2 uA | 1 deg at tt | 0.94 deg | | | extracted core |
| largest DC of any pin (pin_dc) | IB1 = 2, 9.4, 16 uA | 1 uA | -0.55 uA | -0.61 uA | -0.35 uA | extracted core |
| frequency at IB1 = 2 uA (tune_low) | -20 C, 85 C | 0.7 MHz or less | 0.378, 0.283 MHz | 0.345, 0.260 MHz | 0.414, 0.308 MHz | extracted core |
| frequency at IB1 = 16 uA (tune_high) | -20 C, 85 C | 1.4 MHz or more | 1.744, 1.389 MHz (open) | 1.631, 1.302 MHz (open) | 1.870, 1.479 MHz | extracted core |
| wake-up to 10% of final amplitude (wakeup) | 10 MHz clock | 50 us | 21.2 us | 24.7 us | 28.8 us | extracted core |
| wake-up, 5 and 20 MHz clock | | 50 us | 32.1, 25.0 us | | | extracted core |
| largest output current between release and READY (wake_peak) | 10 MHz clock | 15 uA | 100.2 uA (open) | 87.7 uA (open) | 68.7 uA (open) | extracted core |
| READY high while an amplitude lies outside the window (ready_window) | | 0 us | 0 | 0 at IB1 = 8.2 uA; failed at 1 MHz on the previous amplitude loop, not rerun | 0 | extracted core |
| amplitude-loop overshoot, worst of eight 5% steps up and down at four phases (agc_stability) | | 20% | 12.48% | 13.67% | 11.49% | extracted core |
| supply current (supply_current) | 1 MHz, both bias currents | 0.6 mA at tt | 0.502 mA | 0.586 mA | 0.460 mA | extracted core |
| power-down current (pd_current) | PD high, 10 MHz clock | 2 uA at ff | | | 0.362 uA | extracted core, gates |
| model frequency against the transistors (model_agreement) | model's IB1 for 1 MHz | 3% | 2.86% | 2.28% | 2.81% | model, extracted core |
| sequencer testbench failures (seq_bench) | 5, 10, 20 MHz | 0 | 0 | | | model, RTL |
| unknown outputs after reset (seq_reset) | | 0 | 0 | | | RTL |
| routing and DRC violations (seq_route) | | 0 | 0 | | | gates |
| worst setup slack (seq_setup) | 20 MHz, slow and fast, 5% derate | 0 ns | 37.187 ns | | | gates |
| worst hold slack (seq_hold) | 20 MHz, slow and fast, 5% derate | 0 ns | 0.117 ns | | | gates |

The tuning rows show two figures, at -20 C and 85 C; every end was a regulated sine within 9.5% of 10 uA (9.5% at ss, 85 C, IB1 = 2 uA; the others within 3%).

### Mismatch, 20 samples at ss

| row | limit | result | source |
|---|---|---|---|
| phase error (phase_mismatch) | 3 deg | 5 samples no value; 15 at 0.65 to 6.41 deg (mean 2.32, sigma 1.42) (open) | extracted core, IB1 = 8.2 uA |
| amplitude error (amplitude_mismatch) | 20% | 15 samples at 10.5 to 54.8% (mean 24.2, sigma 12.6) (open) | extracted core |
| settling between the last 20 cycles and the 20 before (quadrature_settled) | 1% | 0.02 to 5.9% (open) | extracted core |
| phase error of the opened core (core_phase_mismatch) | 3 deg | 0.044 to 2.41 deg (mean 0.92, sigma 0.78) | extracted by the sign-off tool, AC, IB1 = 7.3 uA |
| detector set point (setpoint_sigma) | 2% | sigma 5.39% (open) | schematic |

Of the five samples without a value, three give no whole cycle of i0 - i180, one gives 1 and one 19, where
20 are needed. The z corrections, about 0.7 uA each way, run out in part of the samples (see the note on the
correction's range).

### Block rows

| row (bench) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| section excess phase at IB1 = 2, 9.4, 16 uA (section) | 15 deg | 5.2, 19.9, 27.9 deg (open) | 4.1, 17.1, 24.6 deg (open) | 6.9, 23.8, 33.0 deg (open) | schematic |
| section saturation margin at IB1 = 16 uA (section) | 50 mV | 62.7 mV | 29.7 mV (open) | 48.9 mV (open) | schematic |
| correction residual DC, correction phase at 0.7 MHz (section) | 200 nA, 1.15 deg | 1.3 nA, 0.86 deg | -5.8 nA, 0.66 deg | 4.8 nA, 1.12 deg | schematic |
| n-to-p gain ratio (cccdta) | 1.99 to 2.01 | 1.9997 | 1.9997 | 1.9997 | schematic |
| worst copy ratio error (cccdta) | 1% | 0.47% | 0.65% | 0.87% | schematic |
| transconductor HD3 at the low / high trim end (cccdta) | -46 dBc | -44.1 (open) / -52.7 | -44.3 (open) / -54.0 | -42.1 (open) / -51.3 | schematic |
| transresistor HD2 / HD3 (transres) | -46 dBc | -57.1 / -64.5 | -61.6 / -65.4 | -48.9 / -65.2 | schematic |
| saturation margins: transres, biastree, peakdet, agc, wincomp | 50 mV | 143, 103, 99.8, 111, 98.9 mV | 106, 103, 82.6, 95.1, 82.0 mV | 149, 101, 113, 126, 115 mV | schematic |
| detector set point at 0.7 / 1.0 / 1.4 MHz (peakdet) | 3% | -0.58 / -0.46 / -0.15% | -1.09 / -0.95 / -0.61% | -0.20 / -0.08 / 0.15% | schematic |
| comparator offsets, low / high (wincomp) | 3.33% | -0.81 / -1.14% | -1.01 / -1.49% | -0.74 / -0.97% | schematic |
| C1 step left by the release of HOLD (pdctl) | 5 to 20 mV | 6.7 mV | 5.9 mV | 7.8 mV | schematic |
| power-down current without the sequencer's cells (pdanalog) | 2 uA | | | 0.255 uA | extracted core |

## Power-down and wake-up

With PD high, both bias pins are opened, every mirror gate is pulled to its rail, the capacitors of both
sections, the detector and the integrator are set to their power-down levels, and the sequencer is held in
reset with its clock gated. After PD falls, the sequencer releases its reset synchronously (two clocks),
enables the bias (BIAS), and 128 clocks later releases the capacitors (RUN). During BIAS, C1 and C2 are held
at replicas of the n node's operating voltage, C1 about 10 mV above C2, the integrator at its trim preset and
each section's z correction at its mid-range replica, so the loop starts from a defined kick. READY rises when
AMP_OK has been sampled high on 8 clocks in a row, and falls when it has been sampled low on 8. A RUN that
sees no AMP_OK for 1024 clocks returns to BIAS for a new kick.

| event, clocks after PD falls | clock edge | at 10 MHz |
|---|---|---|
| bias enabled | 3 | 0.3 us |
| capacitors released | 131 | 13.1 us |
| RUN timeout back to BIAS | 1155 | 116 us |

In the first 2.5 us after release the outputs swing up to about 100 uA, while N1 and N2 charge from VSS to
their operating point, and through the rest of BIAS OUT0 and OUT180 carry about 20 uA of DC from the kick
(plot below). READY is low throughout, and the outputs must be ignored until READY rises (row wake_peak,
open). At ss, READY's first rise can be followed by a fall and a second rise, when it
rises while the amplitude overshoots through the window's upper edge (seen at 1.62 V, -20 C with IB1 set for
1 MHz on the amplitude loop before its R_z and C_agc were changed, and not rerun since).

![wake-up at tt](plots/wakeup_tt.png)

The plot is from `make plot-wakeup` at tt on this revision's circuits (signoff sim in the working tree,
25 December, 23:05; extracted core, other blocks schematic, sequencer co-simulated, 10 MHz clock,
IB1 = 8.2 uA), which gave a wake-up of 21.2 us, as the whole run did. A wake-up that follows a 2 us
power-down is compared with a cold one by `make rewake`: 40 us after each release the worst output reads
9.944 and 9.953 uA, 0.09% apart (rewake, tt, extracted core, 25 December, 22:55).

## Tuning

The frequency follows IB1 nearly in proportion, because Rn falls as IB1^-0.94 (model bench, extracted
core, tt). The curve below is the model's at tt, with the transistor macro's points beside it
(`make sweep-tuning SIM_OPTIONS=--schematic`, 25 December, schematic core); it was not rerun on the extracted
core. IB1 for 1 MHz is 8.25 uA at tt, 7.76 uA at ss and 9.18 uA at ff (spectrum, extracted core). The tuning
rows at both temperature ends are in the table of electrical characteristics.

![tuning curve at tt](plots/tuning_tt_schematic.png)

## Output spectrum

The outputs at tt after settling are drawn below over the last 3 us of the spectrum run at tt in the whole
run above (extracted core, IB1 = 8.25 uA), which gave -36.29 dBc. The harmonics of a 200-cycle record come
from the model (`make spectrum-model SIM_OPTIONS=--schematic`, tt, 25 December, schematic core), whose THD of
-44.3 dBc holds only the odd harmonics of its soft limit, so the model does not stand in for the
transistors' THD.

![outputs at tt](plots/outputs_tt.png)

![model spectrum at tt](plots/spectrum_model_tt_schematic.png)

## Behavioural model

`model/niaquad.va` is a continuous-time Verilog-A model for OpenVAF with the macro's analog pins less the
supplies, and BIAS_EN and RUN in place of PD and CLK, so that it runs beside the sequencer. It holds the two
allpass sections as state equations in Rn(IB1), C and gm RK, one excess pole a section, a tanh limit of the
transconductor, the square-law detector, the integrator with its zero, the tail trim and AMP_OK's window.
Its parameters are measured by the model bench at the corner it runs at, from the extracted core and the
block schematics, and the bench compares the model's frequency with the transistor macro's at the model's
IB1 for 1 MHz (row model_agreement, 3%).

Model bench, extracted core and block schematics, whole run above (each pair is section 1, section 2; Rn, C,
gm RK and the excess phase at IB1 = 6 uA):

| figure (model bench) | tt | ss | ff |
|---|---|---|---|
| Rn of each section | 6.54, 6.54 kohm | 5.87, 5.87 kohm | 7.50, 7.49 kohm |
| C of each section | 21.6, 20.7 pF | 24.0, 23.2 pF | 19.3, 18.4 pF |
| gm RK of each section | 1.063, 1.069 | 0.948, 0.955 | 1.178, 1.184 |
| excess phase at 1/(2 pi Rn C), each section | 26.3, 30.7 deg | 22.4, 26.1 deg | 31.6, 36.4 deg |
| excess phase at IB1 = 16 uA, each section | 47.6, 54.7 deg | 41.7, 47.1 deg | 54.3, 64.4 deg |
| R_z, C_agc of the integrator | 101 kohm, 60.3 pF | 109 kohm, 61.1 pF | 92.4 kohm, 59.2 pF |
| model's IB1 for 1 MHz | 7.96 uA | 7.56 uA | 8.84 uA |
| freq_error_pct (limit 3%) | 2.86 | 2.28 | 2.81 |

The drawn core's wiring adds about as much excess phase again as the section bench's schematic shows (27.9
degrees at 16 uA and tt), which is why the 85 C end of the tuning falls short at tt.

## Sequencer implementation

The sequencer is synthesised and placed and routed by the PDK's stock OpenROAD flow for sky130_fd_sc_hd,
with the PDK's integrated clock gate (dlclkp) in place of the RTL's latch and gate. It has 84 cells after
synthesis (20 flops with asynchronous reset, one clock gate, 1003 um2) and 99 after routing, 11 of them hold
buffers.

Whole run above; the per-corner slacks are from the flow's timing in that run's seqflow bench.

| figure (bench) | limit | result |
|---|---|---|
| testbench around the model, failed checks at 5, 10 and 20 MHz (seqbench, model and RTL) | 0 | 0, 0, 0 |
| unknown outputs after reset (seqreset, RTL) | 0 | 0 |
| detailed-route DRC errors, antenna nets and KLayout DRC markers (seqflow) | 0 | 0, 0, 0 |
| worst setup slack at 20 MHz with a 5% derate, slow / fast Liberty (seqflow) | 0 ns | 37.187 / 38.837 ns |
| worst hold slack at 20 MHz with a 5% derate, slow / fast Liberty (seqflow) | 0 ns | 0.813 / 0.117 ns |
| power-down current at ff with a 10 MHz clock (powerdown) | 2 uA | 0.363 uA |

The flow's own LVS (`make lvs` of the flow scripts) fails as installed, because KLayout cannot read the tie
cell's resistors in the flow's netlist, so the sequencer has no LVS result.

## Layout

The drawn core holds both sections, their eight 5 pF capacitor units in a common-centroid ABBA over BAAB
array and each section's five integrator units for the z correction; the translinear loops, z mirrors, pairs
and copy banks are interleaved A/B with dummies at the row ends. It is DRC-clean in KLayout and Magic and
matches its schematic in LVS (234 devices, 26 ports; core configuration, whole run above). Its area is
3.41e5 um2, about 4.5 times the plan's bound of 7.5e4 um2 for the drawn core (open).

![layout of the core](plots/niaquad_core.png)

## Open items

Every item below is printed by `make test` from the open-items list, with its figures and reason, and each
missed row has at least three recorded attempts on this circuit in the design notes.

| item | figure | reason |
|---|---|---|
| phase_mismatch, amplitude_mismatch, quadrature_settled | see the mismatch table | the z corrections' range of about 0.7 uA each way is short of what mismatch needs at ss |
| tune_high | 1.389 MHz at tt and 1.302 MHz at ss, 85 C | the drawn core's excess phase at the top of IB1 |
| excess_phase | 24.6 to 33.0 deg at 16 uA | the NMOS bank is a second mirror behind the PMOS bank; the z node adds about 11 deg |
| wake_peak | 68.7 to 100.2 uA | N1 and N2 charge from VSS after release; the kick puts 20 uA on OUT0 and OUT180 through BIAS |
| section_margin | 29.7 mV at ss, 48.9 mV at ff | the bank copies at IB1 = 16 uA with the standing current at ss; the correction's sink at ff |
| hd3_trim_low | -42.1 to -44.3 dBc | the bank diodes' node at the low trim end |
| setpoint_sigma | 5.39% | threshold mismatch of the detector's squarers |
| core area (goal) | 3.41e5 um2 | the groups of the drawn core are not folded yet |
| thd_stretch | -36.29 dBc at tt | stretch row, printed and gating nothing |

The flow's own LVS of the sequencer fails as installed and was not run as a check. The outputs swing
during BIAS, so they must be ignored until READY rises.
