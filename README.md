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

Every figure below comes from the sign-off tool's runs on the schematic netlists of the first-cut cells
(configuration niaquad, kind models); none comes from an extracted layout or the model, since neither is
in the macro yet. Each column is a corner (tt: 1.8 V, 27 C; ss: 1.62 V, -20 C, high R and C; ff: 1.98 V,
85 C, low R and C). Each output pin carries a DC of about 30 uA out of the macro with the 10 uA peak sine
on top of it.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| worst output amplitude error at 1 MHz (spectrum) | 10% at tt, 20% | 6.8% | 4.6% | 61% (open) |
| worst THD at 1 MHz (spectrum) | -30 dBc | -35.3 dBc | -16.4 dBc (open) | -22.6 dBc (open) |
| worst THD, stretch row (spectrum) | -40 dBc at tt | -35.3 dBc (missed) | | |
| phase error between adjacent outputs (spectrum) | 1 deg stretch at tt | 0.43 deg | 3.9 deg | 2.0 deg |
| phase error and settling at IB1 = 6 uA, no mismatch (quadrature) | 1 deg stretch, 1% | 0.43 deg, 0.08% | | |
| IB1 for 1 MHz (spectrum) | | 5.44 uA | 6.21 uA | 4.23 uA |
| supply current with bias, 1 MHz (spectrum) | 0.6 mA at tt | 0.335 mA | 0.351 mA | 0.452 mA |
| wake-up to 10% of final amplitude, 10 MHz clock (wakeup) | 50 us | 12.3 us | not settled (open) | 10.1 us |
| wake-up at 5 and 20 MHz clock (wakeup) | 50 us | 34.5 and 27.8 us | not run | not run |
| overshoot for a 5% reference step (agcstep) | 20% | 0.99% | not measurable (open) | 0.64% |
| frequency at IB1 = 16 uA, -20 and 85 C (tuning) | 1.4 MHz or more | 2.39, 2.17 MHz | 2.06, 1.85 MHz | 2.88 MHz, none at 85 C (open) |
| frequency at IB1 = 2 uA (tuning) | 0.7 MHz or less | amplitude 31 to 47% high, no figure (open) | 24 to 26% high (open) | 64 to 97% high (open) |
| power-down current, sequencer co-simulated (pdanalog) | 2 uA at ff | | | 0.027 uA |
| phase and amplitude error, 20 samples (quadrature) | 3 deg, 20% at ss | | up to 146 deg, 99% (open) | |

The two sections with their capacitors (niaquad_core) have a configuration of their own, of kind analog,
which has no layout yet. On the schematic its core bench gives 0.06 to 8.7 degrees over the 20 samples at
ss, 11 over the 3 degree limit. A redesign of the section, the amplitude loop and the drawn core was run at
its block benches and passed DRC, LVS and its 20-sample core row as a drawn core, but the macro with those
cells does not settle at tt yet; `doc/redesign.rst` gives its state and figures.

The outputs at tt after settling (spectrum run, schematic, tt) are in `doc/plots/outputs_tt.png`.
The power-down row proper waits for the sequencer's standard-cell netlist and is open.

Open items are listed in `signoff/pending`, which `make test` prints.

## Use

    make sim     # the macro at tt: frequency, amplitude, THD, phase error, and build/plots/outputs_tt.png
    make test    # unit tests, then the sign-off tool on each configuration, then the open items

`make sim CORNER=ss` runs another corner, `make bench-NAME CORNER=tt` runs one bench at one corner, and
`make sweep-tuning` runs the tuning curve (IB1 from 2 to 16 uA) and draws it. The sweep was not run for
this revision. `make crossings` runs the block benches once at the crossings of the supply, temperature and
passive ranges (`mk/crossings.toml`, outside CI); its figures are in `doc/crossings.rst`.

## Tools

The project needs ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Tcl with tcllib, GNU make,
gnuplot (for `make sim`, which installs it from Debian's packages when it is missing) and the sky130A PDK
under `PDK_ROOT`. It also needs the sign-off tool `signoff`,
which judges what the project builds: its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells: cccdta, transres, biastree, peakdet, agc, wincomp, pdctl |
| spice/ | the section, the core of two sections, the macro, and the sequencer's co-simulation link |
| rtl/ | the wake-up sequencer in SystemVerilog |
| mk/ | make rules of the sequencer, and the configuration of the crossings run |
| layout/ | the Magic Tcl script that draws the core of two sections, Magic's DRC script and the layout plot |
| bench/ | ngspice decks, and the Tcl driver of the benches that need several transients |
| tools/ | the oscillator measurements and plot scripts |
| tests/ | unit tests of the measurements and of the sequencer; their cases |
| signoff/ | the sign-off configurations (the macro, and the core of two sections), the locked limits and the open items |
| doc/ | design notes, the design review table and the notes of failures met |
