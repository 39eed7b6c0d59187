# niaquad

niaquad is a four-phase current-mode sine oscillator hard macro for SKY130. It delivers quadrature
currents of 10 uA peak at 0, 90, 180 and 270 degrees into the mixer inputs of an impedance-measurement
chip's synchronous detector, tuned from 0.7 to 1.4 MHz by the bias current IB1, with a power-down pin and
a wake-up sequencer. It is built from nfet_01v8, pfet_01v8 and cap_mim_m3_1 of the sky130A PDK.

Two identical first-order allpass sections form a loop with inverted feedback. Each section is a CCCDTA
with a grounded 20 pF MIM capacitor and a two-device transresistor, and gives 90 degrees at
1/(2 pi Rn C). IB1 sets Rn through the translinear input stages. The transconductor is a degenerated PMOS
pair on z and VR, folded into one cascoded copy bank that feeds the push-pull output pins, the next
section and the detector. An amplitude loop sums the squares of the four detector currents (a reading with
no ripple and no frequency term), compares the sum with the same sum formed from a reference built of the
same units, and integrates the difference into a trim of the transconductor tails. The transresistor's
gate overdrive is a replica of the transconductor's, biased from the untrimmed IB2, so the loop gain
gm RK is set by device ratios and the trim only corrects the residue.

```
          IB1  IB2                      PD  CLK
           |    |                        |   |
        +--+----+---+              +-----+---+------+
        |  biastree |--------------|  pdctl  | niaquad_seq (RTL) |
        +--+----+---+   ENA HOLD   +--+------+------+
           |    |                     | kick                READY AMP_OK
   IB1/2   |    | tails, RK bias      v
     +-----v----v-----+   +0.5 id1   +----------------+
     |   section 1    |------------->|   section 2    |
     | cccdta+transres|<-------------| cccdta+transres|
     |   + 20 pF      |  -0.5 id2    |   + 20 pF      |
     +--+---------+---+  (inverted)  +--+---------+---+
        |         |                     |         |
      OUT0     OUT180                 OUT90    OUT270
        |  d0, d180                      |  d90, d270
        +---------> peakdet -> agc (trim) -> tails
                       \-> wincomp -> AMP_OK -> sequencer
```

## Results

The figures below are from one whole run of `.ci/run` on this revision's sources (25 December 2026, 06:46,
in a fresh clone with an empty HOME), except where a row names another run. The datasheet (niaquad
datasheet, under doc/) gives the same figures with the pins, the operating conditions and the plots.
Each column is a corner (tt: 1.8 V, 27 C; ss: 1.62 V, -20 C, high R and C; ff: 1.98 V, 85 C, low R and C).
The source column says which netlist made the figure:

- **extracted core**: the macro, with the two sections and their capacitors simulated from the drawn
  core's layout (Magic's capacitance-only extraction, parallel devices merged, couplings under 1 fF left
  out), and the other cells from their schematics; the sign-off tool's table labels these rows "schematic",
  since the other cells are;
- **schematic**: a block bench on the schematic netlists;
- **extracted (tool)**: the core's own configuration, on the sign-off tool's full extraction;
- **model**: the Verilog-A model, with parameters measured by its bench at the same corner;
- **RTL** and **gates**: the sequencer in Icarus, and after the stock OpenROAD flow.

Rows marked open are in `signoff/pending` with their reason.

| figure (bench) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| IB1 for 1 MHz (spectrum) | | 9.19 uA | 7.96 uA | 11.81 uA | extracted core |
| worst output amplitude error at 1 MHz (spectrum) | 10% at tt, 20% | 7.49% | 12.84% | 4.29% | extracted core |
| worst THD at 1 MHz (spectrum) | -30 dBc; stretch -40 dBc at tt | -34.3 dBc (stretch missed) | -35.7 dBc | -23.6 dBc on OUT270 (open) | extracted core |
| phase error between adjacent outputs at 1 MHz (spectrum) | 1 deg stretch at tt | 1.74 deg (stretch missed) | 1.97 deg | 1.51 deg | extracted core |
| supply current with bias, 1 MHz (spectrum) | 0.6 mA at tt | 0.460 mA | 0.536 mA | 0.446 mA | extracted core |
| wake-up to 10% of final amplitude, 10 MHz clock (wakeup) | 50 us | 27.7 us | 26.0 us | 29.1 us | extracted core |
| wake-up at 5 and 20 MHz clock (wakeup) | 50 us | 41.8, 20.1 us | | | extracted core |
| overshoot for a 5% reference step (agcstep) | 20% | 2.58% | 2.92% | 11.22% | extracted core |
| frequency at IB1 = 16 uA, -20 and 85 C (tuning) | 1.4 MHz or more | no value (34.5% off), 1.177 MHz (open) | 1.565, 1.138 MHz (open) | no value (85.6% off), 1.209 MHz (open) | extracted core |
| frequency at IB1 = 2 uA, -20 and 85 C (tuning) | 0.7 MHz or less | 0.369, 0.263 MHz | 0.339, 0.241 MHz | no value (81.3% off, open), 0.281 MHz | extracted core |
| quadrature at IB1 = 9.4 uA: phase, amplitude, settling (quadrature) | 1 deg stretch, 1% at tt | 1.78 deg, 8.10%, 0.94% | | | extracted core |
| the same over 20 samples (quadrature) | 3 deg, 20%, 1% at ss | | 6 with no value, 1 burst mode; 13 sine at 1.82 to 11.14 deg (sigma 2.94), 4.5 to 60.3% (sigma 15.6), 0.14 to 99.6% (open) | | extracted core |
| phase error, 20 samples at IB1 = 9.5 uA (core, AC) | 3 deg at ss | | 0.094 to 2.60 deg (mean 0.83, sigma 0.70) | | extracted (tool) |
| section saturation margin, IB1 = 16 uA (section) | 50 mV | 113.8 mV | 45.3 mV (open) | 144.9 mV | schematic |
| servo residual DC and phase at 0.7 MHz (section) | 200 nA, 1.15 deg | -126 nA, 0.58 deg | 41 nA, 0.46 deg | -82 nA, 0.66 deg | schematic |
| worst copy ratio error (cccdta) | 1% | 1.77% (open) | 1.15% (open) | 4.38% (open) | schematic |
| transconductor HD3 at the low / high trim end (cccdta) | -46 dBc | -41.6 (open) / -53.2 | -44.1 (open) / -55.4 | -36.4 (open) / -50.3 | schematic |
| transresistor HD2 / HD3 (transres) | -46 dBc | -57.1 / -64.5 | -61.6 / -65.4 | -48.9 / -65.2 | schematic |
| amplitude integrator margin (agc) | 50 mV | 110.8 mV | 95.1 mV | 125.7 mV | schematic |
| detector margin (peakdet) | 50 mV | 99.8 mV | 82.6 mV | 113.2 mV | schematic |
| detector set point at 0.7 / 1.0 / 1.4 MHz (peakdet) | 3% | -0.58 / -0.46 / -0.15% | -1.09 / -0.95 / -0.61% | -0.21 / -0.09 / 0.14% | schematic |
| set point sigma, 20 samples (peakdet) | 2% at ss | | 4.35% (open) | | schematic |
| power-down current, sequencer co-simulated (pdanalog) | 2 uA at ff | | | 0.211 uA | schematic |
| power-down current, sequencer as standard cells, 10 MHz clock running (powerdown) | 2 uA at ff | | | 0.321 uA (0.110 uA in the cells) | extracted core, gates |
| model's frequency against the transistors' at the model's IB1 for 1 MHz (model) | 3% | 3.04% (open) | 5.18% (open) | 1.42% | model against extracted core |
| model's IB1 for 1 MHz, and the transistors' frequency there (model) | | 9.61 uA, 1.0313 MHz | 8.65 uA, 1.0548 MHz | 12.08 uA, 1.0142 MHz | model, extracted core |
| failed checks of the sequencer's testbench around the model, 5, 10 and 20 MHz (seqbench) | 0 | 0 | | | model, RTL |
| unknown sequencer outputs after reset (seqreset) | 0 | 0 | | | RTL |
| routing and DRC violations after the stock flow (seqflow) | 0 | 0 | | | gates |
| worst setup / hold slack at 20 MHz, slow and fast Liberty, 5% derate (seqflow) | 0 ns | 37.187 ns (slow) / 0.117 ns (fast) | | | gates |

The amplitude loop was changed for this revision (8.5 uA trim sources, a 7.8 uA preset, R_z of three 55 um
units) and the macro runs the core's z servos in their slow mode only; the notes on the burst mode at ss and
on the servo's fast mode give the runs behind both changes. The slow servo costs the tuning ends at -20 C at
tt and ff, which the fast mode had held (see tune_low and tune_high in the attempts).

Each output pin sinks or sources its 10 uA peak sine around a DC set by its push-pull copies. In the spectrum
runs (extracted core, mean current over the last 20 us, positive out of the pin) OUT0, OUT90, OUT180 and
OUT270 carry -0.96, -3.53, 0.93 and 3.50 uA at tt, -0.55, -4.62, 0.48 and 4.55 uA at ss and 0.08, -2.09,
-0.10 and 2.07 uA at ff. Section 2's outputs carry the larger part, its z servo sitting near its rail in the
macro; under mismatch that DC is the main cause of the failed samples (see the section's note on output DC).

The outputs at tt after settling are in `doc/plots/outputs_tt.png`, drawn by `tools/outputs.gp` from a
spectrum run at tt of an earlier whole run on the same circuits (25 December, 02:42, extracted core,
IB1 = 9.19 uA, the same figures as above).
The powerdown row simulates the sequencer's synthesised netlist on the PDK's standard-cell models, with
CLK a 10 MHz logic clock of 1 ns edges. CLK must be driven with logic edges: with a rail-to-rail 10 MHz
sine, as the other macro benches use to save simulation time, the macro drew 5.7 uA at ff, 5.5 uA of it in the cells, because the clock
gate's input stage conducts near its threshold at every edge (see the sequencer notes, Power-down current).

The model misses its 3% at tt and ss, because the running macro is faster than the opened loop that the
model reproduces (see the model notes). The sequencer's figures, its flow settings and its testbench are in
the sequencer notes. The flow's own LVS fails as installed, so the routed sequencer has no LVS result.

A whole `.ci/run` took 1608 s on 8 cores in that run: 1455 s for the macro's configuration and 419 s for
the core's, run side by side. An earlier whole run on the same circuits (25 December, 06:00) took 2045 s,
with the powerdown bench (about 15 minutes) started late in the macro's run. The transistor figures repeat
those of the whole runs of 25 December, 02:42, 03:08 and 06:00, on the same circuits, except in the last
digits of some transient rows (amplitude error 7.49% at tt and 12.84% at ss against 7.48% and 12.86% at
06:00, overshoot 2.92% at ss against 2.91%). The cause of that spread was not looked for.

Open items are listed in `signoff/pending`, which `make test` prints.

## Use

    make sim     # the macro at tt: frequency, amplitude, THD, phase error, and build/plots/outputs_tt.png
    make test    # unit tests, then the sign-off tool on each configuration, then the open items

`make sim CORNER=ss` runs another corner, `make bench-NAME CORNER=tt` runs one bench at one corner,
`make sweep-tuning` runs the tuning curve (IB1 from 2 to 16 uA) from the Verilog-A model with the
transistors' points beside it and draws it, and `make spectrum-model` runs a 200-cycle spectrum of the
model at 1 MHz. `make model` compiles the model (`model/niaquad.va`) with OpenVAF; its design, parameters
and the runs of both sweeps are in the model notes. `make plot-wakeup` draws the wake-up from power-down
at one corner. `make crossings` runs the block benches once at the crossings of the supply, temperature and
passive ranges (`mk/crossings.toml`, outside CI); its figures are in the range crossings notes.
`make synth` writes the sequencer's gate-level netlist and its SPICE view (`build/synth/niaquad_seq.spice`)
for the powerdown bench, and `make flow` places and routes the sequencer with the stock OpenROAD flow in
`build/flow`; `make all` and `make test` run both.

## Tools

The project needs ngspice with XSPICE, d_cosim and OSDI, OpenVAF, xschem, Magic (the drawn core and its extraction),
Icarus Verilog, Yosys with its slang frontend, the OpenROAD flow scripts under `FLOW_HOME` with OpenROAD, OpenSTA and
KLayout (the sequencer's synthesis, place and route, timing and DRC), Tcl with tcllib, GNU make,
gnuplot (for `make sim`, which installs it from Debian's packages when it is missing) and the sky130A PDK
under `PDK_ROOT`. It also needs the sign-off tool `signoff`,
which judges what the project builds: its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells: cccdta, transres, biastree, peakdet, agc, wincomp, pdctl |
| spice/ | the section, the core of two sections, the macro's blocks and its two views (sequencer co-simulated or as standard cells), and the sequencer's co-simulation link |
| rtl/ | the wake-up sequencer in SystemVerilog |
| flow/ | the sequencer's flow settings, constraints, clock-gate mapping and timing script |
| model/ | the oscillator's Verilog-A model for OpenVAF |
| mk/ | make rules of the sequencer, its flow and the layout, and the configuration of the crossings run |
| layout/ | the Magic Tcl script that draws the core of two sections, Magic's DRC script and the layout plot |
| bench/ | ngspice decks, and the Tcl driver of the benches that need several transients |
| tools/ | the oscillator measurements, the sequencer's waveform checker and plot scripts |
| tests/ | unit tests of the measurements and of the sequencer; their cases |
| signoff/ | the sign-off configurations (the macro, and the core of two sections), the locked limits and the open items |
| doc/ | design notes, the design review table and the notes of failures met |
