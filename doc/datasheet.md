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
        +--+----+---+   ENA ENB HOLD  +--+-------+--------------+
           |    |                        | kick        |     |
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
| cccdta | xschem | translinear current-differencing input, z mirrors of gain 1 and 2, PMOS transconductor pair, cascoded copy bank to the pins, the next section and the detector, z servo |
| transres | xschem | two matched triode devices whose gates differ by a shift that follows z |
| biastree | xschem | cascode mirrors of IB1 and IB2, power-down gating of both pins |
| peakdet | xschem | square-law detector: the sum of the squares of the four detector currents against the same sum of a reference |
| agc | xschem | current-mode integrator with a series-R zero, trimming both tails |
| wincomp | xschem | window comparator at -10% and +10% of the detector target, AMP_OK |
| pdctl | xschem | capacitor hold and kick, detector and integrator presets, 1.8 V logic drivers |
| niaquad_core | SPICE, drawn | both sections with their capacitors |
| niaquad | SPICE | the macro |
| niaquad_seq | SystemVerilog | wake-up sequencer with its clock gate |
| niaquad | Verilog-A | behavioural model for OpenVAF |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| IB1 | input | 2 to 16 uA into the pin, pin at 0.6 to 0.75 V | frequency; about 9.2 uA gives 1 MHz at tt |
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

Figures are from one whole sign-off run of this revision (25 December 2026, 06:46, `.ci/run` in a fresh
clone), unless a row names another run. The source says which netlist made each figure: "extracted core" is
the macro with both sections and their capacitors simulated from the drawn core's capacitance-only
extraction and the other blocks from their schematics, "schematic" a block bench on the schematic netlists,
"model" the Verilog-A model with parameters measured at the same corner, "RTL" the sequencer in Icarus and
"gates" the sequencer after the stock flow. Open rows are missed and listed among the open items below.

| row | condition | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| IB1 for 1 MHz | | | 9.19 uA | 7.96 uA | 11.81 uA | extracted core |
| amplitude error, worst output (function, function_typ) | 1 MHz | 10% at tt, 20% | 7.49% | 12.84% | 4.29% | extracted core |
| THD, worst output (thd) | 1 MHz | -30 dBc | -34.33 dBc | -35.67 dBc | -23.56 dBc (open) | extracted core |
| THD, stretch (thd_stretch) | 1 MHz | -40 dBc at tt | -34.33 dBc (missed) | | | extracted core |
| phase error between adjacent outputs | 1 MHz | | 1.74 deg | 1.97 deg | 1.51 deg | extracted core |
| phase error, stretch (phase_stretch) | IB1 = 9.4 uA | 1 deg at tt | 1.78 deg (missed) | | | extracted core |
| frequency at IB1 = 2 uA (tune_low) | -20 C, 85 C | 0.7 MHz or less | 0.369, 0.263 MHz | 0.339, 0.241 MHz | no value at -20 C (open), 0.281 MHz | extracted core |
| frequency at IB1 = 16 uA (tune_high) | -20 C, 85 C | 1.4 MHz or more | no value at -20 C, 1.177 MHz (open) | 1.565, 1.138 MHz (open) | no value at -20 C, 1.209 MHz (open) | extracted core |
| wake-up to 10% of final amplitude (wakeup) | 10 MHz clock | 50 us | 27.7 us | 26.0 us | 29.1 us | extracted core |
| wake-up, 5 and 20 MHz clock | | 50 us | 41.8, 20.1 us | | | extracted core |
| amplitude-loop overshoot, 5% step (agc_stability) | | 20% | 2.58% | 2.92% | 11.22% | extracted core |
| supply current (supply_current) | 1 MHz, both bias currents | 0.6 mA at tt | 0.460 mA | 0.536 mA | 0.446 mA | extracted core |
| power-down current (pd_current) | PD high, 10 MHz clock | 2 uA at ff | | | 0.321 uA | extracted core, gates |
| model frequency against the transistors (model_agreement) | model's IB1 for 1 MHz | 3% | 3.04% (open) | 5.18% (open) | 1.42% | model, extracted core |
| sequencer testbench failures (seq_bench) | 5, 10, 20 MHz | 0 | 0 | | | model, RTL |
| unknown outputs after reset (seq_reset) | | 0 | 0 | | | RTL |
| routing and DRC violations (seq_route) | | 0 | 0 | | | gates |
| worst setup slack (seq_setup) | 20 MHz, slow and fast, 5% derate | 0 ns | 37.187 ns | | | gates |
| worst hold slack (seq_hold) | 20 MHz, slow and fast, 5% derate | 0 ns | 0.117 ns | | | gates |

The tuning rows show two figures, at -20 C and 85 C. "No value" means that the outputs at that end of IB1
were not a regulated 10 uA sine: at IB1 = 16 uA and -20 C they are 34.5% (tt) and 85.7% (ff) off 10 uA, and
at IB1 = 2 uA, ff, -20 C the loop runs a burst mode 81.3% off.

Each output sinks or sources its sine around a DC set by its push-pull copies. Out of the pin, OUT0, OUT90,
OUT180 and OUT270 carry -0.96, -3.53, 0.93 and 3.50 uA at tt, -0.55, -4.62, 0.48 and 4.55 uA at ss and
0.08, -2.09, -0.10 and 2.07 uA at ff (spectrum, extracted core, whole run of 25 December, 02:42, on the
same circuits).

### Mismatch, 20 samples at ss

| row | limit | result | source |
|---|---|---|---|
| phase error (phase_mismatch) | 3 deg | 13 sine samples 1.82 to 11.14 deg (mean 5.52, sigma 2.94); 1 burst mode at 123 deg; 6 no value (open) | extracted core, IB1 = 9.4 uA |
| amplitude error (amplitude_mismatch) | 20% | 13 sine samples 4.5 to 60.3% (mean 24.2, sigma 15.6) (open) | extracted core |
| settling between the last 20 cycles and the 20 before (quadrature_settled) | 1% | 0.13 to 4.97%, one sample still growing at 99.6% (open) | extracted core |
| phase error of the opened core (core_phase_mismatch) | 3 deg | 0.094 to 2.597 deg (mean 0.83, sigma 0.70) | extracted by the sign-off tool, AC |
| detector set point (setpoint_sigma) | 2% | sigma 4.35% (open) | schematic |

Six samples gave no value because too few whole cycles of i0 - i180 were left in the record (9 to 33 where
20 or 40 are needed) or none. The sigma is over the 13 sine samples.

### Block rows

| row (bench) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| section saturation margin at IB1 = 16 uA (section) | 50 mV | 113.8 mV | 45.3 mV (open) | 144.9 mV | schematic |
| servo residual DC, servo phase at 0.7 MHz (section) | 200 nA, 1.15 deg | -126 nA, 0.58 deg | 41 nA, 0.46 deg | -82 nA, 0.66 deg | schematic |
| n-to-p gain ratio (cccdta) | 1.99 to 2.01 | 1.9997 | 1.9997 | 1.9997 | schematic |
| worst copy ratio error (cccdta) | 1% | 1.78% (open) | 1.15% (open) | 4.38% (open) | schematic |
| transconductor HD3 at the low / high trim end (cccdta) | -46 dBc | -41.6 (open) / -53.2 | -44.1 (open) / -55.4 | -36.4 (open) / -50.3 | schematic |
| transresistor HD2 / HD3 (transres) | -46 dBc | -57.1 / -64.5 | -61.6 / -65.4 | -48.9 / -65.2 | schematic |
| saturation margins: transres, biastree, peakdet, agc, wincomp | 50 mV | 143, 103, 99.8, 111, 98.9 mV | 106, 103, 82.6, 95.1, 82.0 mV | 149, 101, 113, 126, 115 mV | schematic |
| detector set point at 0.7 / 1.0 / 1.4 MHz (peakdet) | 3% | -0.58 / -0.46 / -0.15% | -1.09 / -0.95 / -0.61% | -0.21 / -0.09 / 0.14% | schematic |
| comparator offsets, low / high (wincomp) | 3.33% | -0.81 / -1.14% | -1.01 / -1.49% | -0.74 / -0.97% | schematic |
| start-up kick (pdctl) | 5 to 20 mV | 11.8 mV | 10.1 mV | 13.8 mV | schematic |
| power-down current without the sequencer's cells (pdanalog) | 2 uA | | | 0.211 uA | extracted core |

The block benches were also run at the crossings of the supply, temperature and passive ranges (ss at
1.98 V, ff and tt at 1.62 V and 85 C, and passives against transistors). The section's margin at ss with low
passives (45.3 mV), the copy ratio and the low-trim HD3 miss there as at the corners, and every other block
row holds.

## Power-down and wake-up

With PD high, both bias pins are opened, every mirror gate is pulled to its rail, the capacitors of both
sections, the detector and the integrator are discharged, and the sequencer is held in reset with its clock
gated. After PD falls, the sequencer releases its reset synchronously (two clocks), enables the bias
(BIAS), and 128 clocks later releases the capacitors (RUN). The loop starts from a defined kick, because
one section's capacitor is held 10 mV above the other's during BIAS. READY rises when AMP_OK has been
sampled high on 8 clocks in a row, and falls when it has been sampled low on 8. A RUN that sees no AMP_OK
for 1024 clocks returns to BIAS for a new kick.

| event, clocks after PD falls | clock edge | at 10 MHz |
|---|---|---|
| bias enabled | 3 | 0.3 us |
| capacitors released | 131 | 13.1 us |
| RUN timeout back to BIAS | 1155 | 116 us |

During BIAS the sections are biased while their capacitors are held, and both flip between saturated
states about once a microsecond, so the outputs swing up to about 50 uA peak in that interval (plot below).
READY is low throughout, and the outputs must be ignored until READY rises.

![wake-up at tt](plots/wakeup_tt.png)

The plot is from `make plot-wakeup` at tt (25 December, 04:15, on the same circuits; extracted core, other
blocks schematic, sequencer co-simulated, 10 MHz clock, IB1 = 9.4 uA), which gave a wake-up of 27.68 us, as
the whole run did.

## Tuning

The frequency follows IB1 nearly in proportion, because Rn falls as IB1^-0.94 (model bench, extracted
core, tt). The curve below is the model's at tt, with the transistor macro's points beside it
(`make sweep-tuning`, 25 December, extracted core, 100 us a point). At tt the transistors run from
0.318 MHz at IB1 = 2 uA to 1.420 MHz at 16 uA, and the model sits 1.4 to 3.2% below them. IB1 for 1 MHz is
9.19 uA at tt, 7.96 uA at ss and 11.81 uA at ff (spectrum, extracted core). The sweep was not run at ss
or ff. The tuning rows at both temperature ends are in the table of electrical characteristics.

![tuning curve at tt](plots/tuning_tt.png)

## Output spectrum

The outputs at tt after settling are drawn below over the last 3 us of a spectrum run (whole run of
25 December, 02:42, on the same circuits, extracted core, IB1 = 9.19 uA). The spectrum bench gives -34.33 dBc at tt. The harmonics of a 200-cycle record come from
the model (`make spectrum-model`, tt, 25 December), whose second harmonic of -31.2 dBc lies about 3 dB
above the transistors' THD, because it carries the trim's ripple at the oscillation frequency.

![outputs at tt](plots/outputs_tt.png)

![model spectrum at tt](plots/spectrum_model_tt.png)

## Behavioural model

`model/niaquad.va` is a continuous-time Verilog-A model for OpenVAF with the macro's analog pins less the
supplies, and BIAS_EN and RUN in place of PD and CLK, so that it runs beside the sequencer. It holds the two
allpass sections as state equations in Rn(IB1), C and gm RK, one excess pole a section, a tanh limit of the
transconductor, the square-law detector, the integrator with its zero, the tail trim and AMP_OK's window.
Its parameters are measured by the model bench at the corner it runs at, from the extracted core and the
block schematics, and the bench compares the model's frequency with the transistor macro's at the model's
IB1 for 1 MHz (row model_agreement, 3%).

Model bench, extracted core and block schematics, whole run of 25 December, 06:46:

| figure (model bench) | tt | ss | ff |
|---|---|---|---|
| Rn of each section at IB1 = 8 uA | 4.99, 5.01 kohm | 4.50, 4.51 kohm | 5.70, 5.71 kohm |
| C of each section | 21.6, 21.5 pF | 24.0, 23.9 pF | 19.3, 19.1 pF |
| gm RK of each section | 1.115, 1.069 | 0.981, 0.946 | 1.254, 1.214 |
| excess phase at 1/(2 pi Rn C), each section | 51.8, 44.5 deg | 42.8, 36.0 deg | 65.6, 58.9 deg |
| R_z, C_agc of the integrator | 167 kohm, 29.9 pF | 180 kohm, 33.4 pF | 152 kohm, 26.6 pF |
| model's IB1 for 1 MHz | 9.61 uA | 8.65 uA | 12.08 uA |
| transistors' frequency at that IB1 | 1.0313 MHz | 1.0548 MHz | 1.0142 MHz |
| freq_error_pct (limit 3%) | 3.04 (open) | 5.18 (open) | 1.42 |

The model reproduces the opened loop's 180 degree frequency within 0.3%, but the running macro is faster at
tt and ss, because a ripple of the tail trim at the oscillation frequency, caused by section 2's output DC
through the detector, is not in the model. model_agreement stays open at tt and ss.

## Sequencer implementation

The sequencer is synthesised and placed and routed by the PDK's stock OpenROAD flow for sky130_fd_sc_hd,
with the PDK's integrated clock gate (dlclkp) in place of the RTL's latch and gate. It has 84 cells after
synthesis (20 flops with asynchronous reset, one clock gate, 1003 um2) and 99 after routing, 11 of them hold
buffers.

Whole run of 25 December, 06:46; the per-corner slacks are from the flow's timing in that run's seqflow bench.

| figure (bench) | limit | result |
|---|---|---|
| testbench around the model, failed checks at 5, 10 and 20 MHz (seqbench, model and RTL) | 0 | 0, 0, 0 |
| unknown outputs after reset (seqreset, RTL) | 0 | 0 |
| detailed-route DRC errors, antenna nets and KLayout DRC markers (seqflow) | 0 | 0, 0, 0 |
| worst setup slack at 20 MHz with a 5% derate, slow / fast Liberty (seqflow) | 0 ns | 37.187 / 38.837 ns |
| worst hold slack at 20 MHz with a 5% derate, slow / fast Liberty (seqflow) | 0 ns | 0.813 / 0.117 ns |
| power-down current at ff with a 10 MHz clock, of it in the cells (powerdown) | 2 uA | 0.321 uA, 0.110 uA |

The flow's own LVS (`make lvs` of the flow scripts) fails as installed, because KLayout cannot read the tie
cell's resistors in the flow's netlist, so the sequencer has no LVS result.

## Layout

The drawn core holds both sections and their eight 5 pF capacitor units in a common-centroid ABBA over
BAAB array, the translinear loops, z mirrors, pairs and copy banks interleaved A/B with dummies at the row
ends. It is DRC-clean in KLayout and Magic and matches its schematic in LVS (272 devices, 24 ports; core
configuration, whole run of 25 December, 06:46). Its area is 3.69e5 um2, about
five times the plan's 300 x 250 um for the whole macro.

![layout of the core](plots/niaquad_core.png)

## Open items

Every item below is printed by `make test` from the open-items list, with its figures and reason, and each
missed row has at least three recorded attempts in the design notes.

| item | figure | reason |
|---|---|---|
| thd at ff | -23.56 dBc | section 2's outputs carry a second harmonic of about -24 dBc beside their DC offset |
| tune_high | 1.14 to 1.21 MHz at 85 C; no regulated sine at -20 C at tt and ff | the core's tuning range at 85 C; at -20 C the 16 uA end does not regulate with the slow z servos |
| tune_low at ff, -20 C | burst mode, 81.3% off | the z servos run in their slow mode only; their fast mode holds this end but raises the overshoot at tt to 22% |
| phase_mismatch, amplitude_mismatch, quadrature_settled | see the mismatch table | the output DC that the slow z servos are still removing, and a latch during BIAS |
| section_margin at ss | 45.3 mV | the sink of the balance cascode's bias; a wider diode met it but moved the macro's z balance |
| copy_ratio | 1.15 to 4.38% | dynamic loss of the copy bank at 1 MHz |
| hd3_trim_low | -36.4 to -44.1 dBc | the bank diodes' node at the low trim end |
| setpoint_sigma | 4.35% | threshold mismatch of the detector's squarers |
| model_agreement at tt and ss | 3.04%, 5.18% | the running macro is faster than the opened loop that the model reproduces, through a trim ripple at the oscillation frequency |
| core area | 3.69e5 um2 | about five times the plan's 300 x 250 um for the whole macro |
| thd_stretch, phase_stretch | -34.33 dBc, 1.78 deg at tt | stretch rows, printed and gating nothing |

The flow's own LVS of the sequencer fails as installed and was not run as a check. The outputs swing
during BIAS, so they must be ignored until READY rises.
