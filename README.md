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
gm RK is set by device ratios and the trim only corrects the residue. z's quiescent source is built from
the same units as the sources that set its sinks' DC, and a small bipolar correction, which senses one copy
of the structure that feeds the next section, nulls what mismatch leaves.

```
          IB1  IB2                      PD  CLK
           |    |                        |   |
        +--+----+---+              +-----+---+------+
        |  biastree |--------------|  pdctl  | niaquad_seq (RTL) |
        +--+----+---+  ENA HOLD IBN +--+------+------+
           |    |                     | N1, N2 presets      READY AMP_OK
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

The figures below are from one whole run of `.ci/run` on this revision's circuits (25 December 2026, 22:47, in a fresh clone
with an empty HOME), except where a row names another run. The datasheet (niaquad datasheet, under doc/)
gives the same figures with the pins, the operating conditions and the plots. Each column is a corner (tt:
1.8 V, 27 C; ss: 1.62 V, -20 C, high R and C; ff: 1.98 V, 85 C, low R and C). The source column says which
netlist made the figure:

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
| IB1 for 1 MHz (spectrum) | | 8.25 uA | 7.76 uA | 9.18 uA | extracted core |
| worst output amplitude error at 1 MHz (spectrum) | 10% at tt, 20% | 0.78% | 0.41% | 1.31% | extracted core |
| worst THD at 1 MHz (spectrum) | -30 dBc; stretch -40 dBc at tt | -36.29 dBc (stretch missed) | -33.89 dBc | -35.15 dBc | extracted core |
| phase error between adjacent outputs at 1 MHz (spectrum) | | 0.94 deg | 1.89 deg | 0.41 deg | extracted core |
| supply current with bias, 1 MHz (spectrum) | 0.6 mA at tt | 0.502 mA | 0.586 mA | 0.460 mA | extracted core |
| largest pin DC, IB1 = 2, 9.4 and 16 uA (pindc) | 1 uA | -0.55 uA | -0.61 uA | -0.35 uA | extracted core |
| wake-up to 10% of final amplitude, 10 MHz clock (wakeup) | 50 us | 21.2 us | 24.7 us | 28.8 us | extracted core |
| wake-up at 5 and 20 MHz clock (wakeup) | 50 us | 32.1, 25.0 us | | | extracted core |
| largest output current before READY (wakeup) | 15 uA | 100.2 uA (open) | 87.7 uA (open) | 68.7 uA (open) | extracted core |
| READY high with an amplitude outside the window (wakeup) | 0 us | 0 | 0 at IB1 = 8.2 uA; failed at 1 MHz on the previous amplitude loop, not rerun | 0 | extracted core |
| worst overshoot of eight 5% reference steps, up and down at four phases (agcstep) | 20% | 12.48% | 13.67% | 11.49% | extracted core |
| frequency at IB1 = 16 uA, -20 and 85 C (tuning) | 1.4 MHz or more | 1.744, 1.389 MHz (open) | 1.631, 1.302 MHz (open) | 1.870, 1.479 MHz | extracted core |
| frequency at IB1 = 2 uA, -20 and 85 C (tuning) | 0.7 MHz or less | 0.378, 0.283 MHz | 0.345, 0.260 MHz | 0.414, 0.308 MHz | extracted core |
| quadrature at IB1 = 8.2 uA: phase, settling (quadrature) | 1 deg stretch, 1% at tt | 0.94 deg, 0.61% | | | extracted core |
| the same over 20 samples (quadrature) | 3 deg, 20%, 1% at ss | | 5 with no value; 15 at 0.65 to 6.41 deg, 10.5 to 54.8%, 0.02 to 5.9% (open) | | extracted core |
| phase error, 20 samples at IB1 = 7.3 uA (core, AC) | 3 deg at ss | | 0.044 to 2.41 deg (mean 0.92, sigma 0.78) | | extracted (tool) |
| section excess phase at IB1 = 2, 9.4, 16 uA (section) | 15 deg | 5.2, 19.9, 27.9 deg (open) | 4.1, 17.1, 24.6 deg (open) | 6.9, 23.8, 33.0 deg (open) | schematic |
| section saturation margin, IB1 = 16 uA (section) | 50 mV | 62.7 mV | 29.7 mV (open) | 48.9 mV (open) | schematic |
| correction residual DC and phase at 0.7 MHz (section) | 200 nA, 1.15 deg | 1.3 nA, 0.86 deg | -5.8 nA, 0.66 deg | 4.8 nA, 1.12 deg | schematic |
| worst copy ratio error (cccdta) | 1% | 0.47% | 0.65% | 0.87% | schematic |
| transconductor HD3 at the low / high trim end (cccdta) | -46 dBc | -44.1 (open) / -52.7 | -44.3 (open) / -54.0 | -42.1 (open) / -51.3 | schematic |
| set point sigma, 20 samples (peakdet) | 2% at ss | | 5.39% (open) | | schematic |
| power-down current, sequencer as standard cells, 10 MHz clock running (powerdown) | 2 uA at ff | | | 0.362 uA | extracted core, gates |
| model's frequency against the transistors at the model's IB1 for 1 MHz (model) | 3% | 2.86% | 2.28% | 2.81% | model against extracted core |
| model's IB1 for 1 MHz (model) | | 7.96 uA | 7.56 uA | 8.84 uA | model |
| failed checks of the sequencer's testbench, 5, 10 and 20 MHz (seqbench) | 0 | 0 | | | model, RTL |
| unknown sequencer outputs after reset (seqreset) | 0 | 0 | | | RTL |
| routing and DRC violations after the stock flow (seqflow) | 0 | 0 | | | gates |
| worst setup / hold slack at 20 MHz, slow and fast Liberty, 5% derate (seqflow) | 0 ns | 37.187 ns / 0.117 ns | | | gates |

Each output pin sinks or sources its 10 uA peak sine around a DC set by its push-pull copies; the pindc
bench holds every pin within 1 uA at each corner and at IB1 = 2, 9.4 and 16 uA (pindc, extracted core, worst -0.55, -0.61 and -0.35 uA at tt, ss and ff). Under mismatch
at ss the z corrections, whose range is about 0.7 uA each way, run out in part of the samples, and those
samples latch or settle far from 10 uA (see the note on the correction's range).

The outputs at tt after settling are in `doc/plots/outputs_tt.png`, drawn by `tools/outputs.gp` from a
spectrum run at tt of that whole run (extracted core, IB1 = 8.25 uA).
The powerdown row simulates the sequencer's synthesised netlist on the PDK's standard-cell models, with
CLK a 10 MHz logic clock of 1 ns edges. CLK must be driven with logic edges: with a rail-to-rail 10 MHz
sine, as the other macro benches use to save simulation time, the macro drew 5.7 uA at ff in an earlier
revision, 5.5 uA of it in the cells, because the clock gate's input stage conducts near its threshold at
every edge (see the sequencer notes, Power-down current).

A whole `.ci/run` took 4344 s on 8 cores in that run: 4015 s for the macro's configuration and 867 s for the
core's, run side by side, far over the 30 minutes that CI aims at. The powerdown bench at ff alone ran 40
minutes of it; its deck, run by hand on a quiet machine, takes 32 minutes with this amplitude loop and 33 with
the one before (26 December), so the cell does not slow it. For the run's first 18 minutes three simulations of
the working tree shared the machine, and the agcstep bench now runs two 200 us transients at each corner where
it ran one of 110 us. The whole run before this revision's amplitude loop took 1966 s.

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
passive ranges (`mk/crossings.toml`, outside CI), and `make crossings-macro` runs the macro's spectrum and
wakeup benches at the three supply and temperature crossings (`mk/macro_crossings.toml`, outside CI); their
figures are in the range crossings notes. `make rewake` compares a wake-up after a 2 us power-down with the
cold one before it (outside CI, power-down notes). `SIM_OPTIONS=--schematic` runs the sweeps on the
schematic core.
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
