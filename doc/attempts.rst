Attempts at missed limits
=========================

Each entry names the row, what was tried, the figure that resulted and the run that gave it. Every run is
on the schematic netlists; each bench run goes through the sign-off tool (``signoff sim`` for one bench, ``signoff run`` for
the whole configuration). A debug transient is a hand-run ngspice deck built from a bench's deck with
internal nodes saved, and is named as such.

function_typ and function (amplitude within 10% at tt, 20% at every corner)
---------------------------------------------------------------------------

1. First closed loop with the amplitude loop's original integrator and a 2 pF z servo: 28.95% at tt
   (spectrum, tt). One section's z node sat 70 mV off VR, see the z-servo failure note.
2. Servo with a fast mode during BIAS and a wider range, degenerated integrator: 10.07% at tt
   (spectrum, tt), outputs 10.8 to 11.0 uA.
3. Transresistor gate coupled to z and detector copies at 1.1 times: 8.78% at tt (spectrum, tt).
4. Detector copies at 1.2 times: 6.80% at tt, 7.40% at ss and 57.5% at ff (whole run). The ff figure is
   open: the x10 output copies are 0.25 um PMOS whose drains sit at 0.9 V while their diode sits one Vsg
   under 1.98 V, so channel-length modulation raises the output ratio, and the detector's own set point
   moves up by about 8% at ff (peakdet bench, ff).
5. Redesigned section and amplitude loop connected in the macro, zero resistor units at L = 22 µm: no
   oscillation measured, 9 whole cycles of i0 - i180 in the first 40 µs search run (spectrum, tt, schematic).
   A 40 µs debug transient of the same deck shows the cause. The agc preset charges C_agc from one 2 µA unit,
   so the error node is at 0.44 V instead of 0.83 V at the end of BIAS, the loop swings at up to 221 µA peak
   to peak during BIAS, and after release the integrator turns the trim down to zero. See the amplitude loop's
   slow-preset note and the section's note on the z nodes at hold release.
6. Preset at 16 µA while HOLD is high and the trim outputs opened during HOLD (agc cell): no oscillation
   measured, 3 whole cycles in the first search run (spectrum, tt, schematic). In a 60 µs debug transient z2
   was 60 to 80 mV below VR at release, the oscillation decayed below 1 µA peak to peak by 22 µs, and AMP_OK
   rose with no oscillation. Not kept, because the agc bench's margin fell to -99.9 mV (agc, tt).
7. The 16 µA preset without the trim switches and with C_agc doubled to 60 pF, in a scratch netlist: the
   oscillation decayed from 205 µA to under 1 µA peak to peak by 36 µs with the error node at 0.83 V, the
   nominal trim (60 µs debug transient, tt, schematic). Not kept.
8. Attempt 6 with the servo's fast-mode copies (MSF1, MSFC1, MSFC4, MSF4) four times wider, in a scratch
   netlist: the servo node swung between 0.4 and 1.5 V during BIAS while z1 stayed 92 mV below VR, and z2
   was still 36 mV below VR 12 µs after release (60 µs debug transient, tt, schematic). Not kept, so the
   servo's fast mode is not what leaves z off VR at release.
9. Error node held at VDD in power-down, preset from four trim units, BIAS of 64 clocks: 5.41% at tt (spectrum,
   tt, schematic, host sources of the earlier design); with the wide-swing host sources and R_z units at L = 44 um,
   2.24% at tt and 2.33% at ff, and no value at ss, where the amplitude died after release and came back near
   28 us, so the 40 us search run found 8 whole cycles. With 60 us search runs the secant step at ss went to a
   negative IB1 (spectrum, ss, schematic), so the first search run's frequency was wrong there; not resolved.
10. Preset trim raised from 2.5 to about 4.5 uA (two trim units into the preset diode), R_z units at L = 66 um:
    in 60 us debug transients of the macro at IB1 = 7 uA (schematic) i0 - i180 ended at 37.2, 39.2 and 39.2 uA
    peak to peak at ss, tt and ff against 40 uA, where the four-unit preset left ss in a burst mode to the end
    of a 100 us transient (see the amplitude loop's note on the preset below the ss need). Kept; the whole
    run's figures are in the README.
11. Trim sources of 8.5 uA, a preset of 7.8 uA (preset diode of four trim widths), R_z units at L = 55 um and
    the z servos in their slow mode only, after the extracted core had fallen back into the burst mode at ss
    (no value at ss in the whole run of 24 December, 22:19): 12.94% at ss with IB1 = 7.95 uA for 0.994 MHz
    (spectrum, ss, extracted core, 25 December), where the row allows 20%. See the amplitude loop's note on
    the burst mode at ss. Kept; the whole run's figures are in the README.

thd (at most -30 dBc at every corner)
-------------------------------------

1. Single triode transresistor, gate at DC: -21.7 dBc at tt (spectrum, tt), second harmonic on the second
   section's outputs.
2. Both z nodes on VR after the servo fix: -28.3 dBc at tt (spectrum, tt).
3. Transresistor gate driven at 0.7 vz: -34.5 dBc at tt (spectrum, tt); -19.3 dBc at ss and -27.8 dBc at ff
   (whole run). At ss the transconductor pair has about 20 mV of saturation margin, and the second harmonic
   returns; the ss figure is open.
4. Push-pull pins: second harmonic of OUTA -35.1 dBc at tt, against -29.8 dBc with single-ended pins
   (cccdta bench, tt, schematic).
5. The same with the dummy gate loads: -36.2 dBc at tt, -33.7 at ss and -44.1 at ff, third harmonic -41.3,
   -42.2 and -40.5 dBc (cccdta bench, each corner, schematic). Kept.
6. The same section in closed loop with the first cut's amplitude loop: -28.94 dBc at tt on OUT90 (spectrum,
   tt, schematic, a copy outside the project, see the closed-loop check below).
7. The amplitude loop of function attempt 11: -35.59 dBc at ss on OUT270 (spectrum, ss, extracted core,
   25 December), where there was no value before. ff is still open at about -23.6 dBc on OUT270 (debug
   transients of the quadrature deck at ff, extracted core, -23.4 to -24.0 dBc with and without the change).

4. Redesigned section and amplitude loop: no value at tt, because no oscillation was measured (spectrum, tt,
   schematic). The same runs as function_typ attempts 5 to 8 apply, and supply_current has no value for the
   same reason.

agc_stability (overshoot at most 20%)
-------------------------------------

1. IB2 stepped by 5% at the host source: 102% at tt, 58% at ss, 285% at ff (whole run). That step moves
   the tails and the transresistor bias as well as the reference, so the loop gain jumps.
2. Integrator transconductance halved, same stimulus: 107% at tt, 168% at ff (agcstep, tt and ff).
3. The reference alone stepped by 5% at the detector's reference input, as the row states: 0.99% at tt
   (agcstep, tt).

tune_low and tune_high
----------------------

1. IB1 = 2 uA: no oscillation at any corner (whole run); both sections latched with their pairs switched,
   because the servo's range scaled with IB1. The tuning bench stopped at the low end, so the high end was
   not measured.
2. Servo excess taken from IB2 (6 uA) and the bench measures each end on its own: the loop starts at
   IB1 = 2 uA (debug run at tt, 80 us); the amplitude was still settling at 72 us.
3. Redesigned section and amplitude loop with the 4.5 uA preset: at IB1 = 2 uA the outputs run a relaxation
   mode to the end of 100 us debug transients at tt and at ss (schematic), i0 - i180 at 53.5 and 78.5 uA
   peak to peak against 40 uA, with the error node thrown between 0.82 and 1.17 V at tt, mostly above the trim's
   zero at 0.90 V. The mode is the one described in the amplitude loop's note on the preset below the ss need;
   at IB1 = 16 uA the same runs settled (33.0 uA at ss, 38.4 uA at ff). Not resolved.
4. BIAS of 128 clocks (see wakeup), extracted core: tune_low is met at every corner and both temperatures,
   0.245 to 0.388 MHz with amplitude errors of 0.8 to 5.7% (tuning, whole run of 24 December, 22:19).
   tune_high stays open: 1.14 to 1.21 MHz at 85 C, and no sine at 16 uA at ss and ff at -20 C.
5. The amplitude loop of function attempt 11 with the z servos in their slow mode only: tune_high is met at
   ss -20 C (1.566 MHz, 17.6%), but at tt -20 C the 16 uA end is 35.0% off 10 uA, and at ff -20 C both ends
   run the burst mode (82.5 and 87.3%), so tune_low loses its ff -20 C value (tuning, each corner, extracted
   core, 25 December). Debug transients of the ff -20 C runs: with the old trim, preset and R_z and the
   servos' fast mode the low end gives 0.388 MHz; the new amplitude loop with the fast mode restored gives
   0.393 MHz and 1.4%, while R_z units at L = 44 um or the old preset with the slow mode still burst. The fast
   mode therefore serves ff -20 C, but with it agcstep gives 22.0% at tt (debug transient), and the ss
   samples latch into the servo's rail (the section's note on the servo's fast mode). The slow mode is kept,
   and tune_low is open at ff -20 C. The 85 C figures (1.14 to 1.21 MHz) are set by the core's tuning range
   and did not move.

section_margin (at least 50 mV at every corner), and an attempt on the ss THD
-----------------------------------------------------------------------------


Loads and their copies twice as wide (W = 8 um) and a lower-drop servo mirror: section margin 54 mV at ss,
spectrum at ss 5.9% amplitude error and -29.4 dBc THD, agcstep at ss 10.6%; but 12.0% amplitude error at tt
(function_typ missed) and 86.9% at ff (spectrum, each corner). Not kept; the ss THD (-16.4 dBc, whole run)
stays open.

2. The cells of the drawn core: 45.29 mV at ss with IB1 = 16 uA, set by the sink MPZN of the balance cascode's
   bias, whose drain sits one Vsg of the W = 4 um, L = 4 um diode MPZB under VDD (section, ss, schematic, whole
   run of 25 December, 01:36).
3. MPZB at W = 8 um, so that its Vsg at 16 uA is smaller: 50.83 mV at ss, now set by the tail device TAIL1;
   113.8 mV at tt and 148.2 mV at ff (section, each corner, schematic, 25 December). W = 12 and 16 um give the
   same 50.84 mV, since TAIL1 then sets it. The residual and servo phase moved by under 0.2 nA and 0.01 degree
   in the section bench, whose servo nulls the change. In the macro, whose servo of section 2 sits near its
   rail, the change moved the z balance: the whole run with the layout's MPZB redrawn at W = 8 um (25 December,
   02:12) gave 12.59% at tt for function_typ (against 10%), 21.4% at ff for agc_stability, 4.5 uA of DC on OUT90
   and OUT270 at tt, and 10 of the 20 ss samples without a value. Not kept; MPZB is back at W = 4 um and the
   row stays open at 45.29 mV.

peakdet_margin (at least 50 mV at every corner)
-----------------------------------------------

The square-law detector's worst device at ff, 1.98 V, 85 C is the cascode of the minus reference current (MNCM),
whose drain sits at the lower end of the reference string while its gate shares VCN with the squarer cascodes.

1. The three reference-current cascodes on their own gate bias, from a W = 0.42 µm, L = 1 µm diode: 9 mV at tt,
   23 mV at ss and −11 mV at ff, and the detector's balance moved to +1.9 % at ff (peakdet bench, each corner).
   Not kept.
2. Narrower reference-current cascodes (W = 1 µm and 5 µm, L = 2 µm) on VCN: 54 mV at ss but 1.3 mV at ff, and the
   balance moved to −1.15 % at ss (peakdet bench, ss and ff). Not kept.
3. No cascodes on the reference currents: 66 mV at ss and 143 mV at ff, but the balance moved to −3.1 % at ss and
   +3.1 % at ff, because the mirror outputs and the IREF diode then sit at different drain voltages (peakdet bench,
   ss and ff). Not kept.

The kept circuit gives 129 mV at tt, 56 mV at ss and 3.4 mV at ff (peakdet bench).
With the wide-swing host sources, which give IREF within 0.3% at every corner, the same circuit gives 131.5 mV at
tt, 49.5 mV at ss and 77.5 mV at ff (peakdet bench, each corner, schematic, 24 December): ff is now met and ss
misses by 0.5 mV.

4. At ss the worst device is MNPC, the IREF copy that sinks the VPC diode's current, whose drain is VPC, one Vsg
   of the narrow diode MPPC (W = 1 um, L = 4 um) under 1.62 V. MPPC at W = 1.25 um: 99.8 mV at tt, 82.6 mV at
   ss and 113.2 mV at ff, where MNPC and the HIGH comparison device MH1 now share the ss worst (peakdet bench,
   each corner, schematic, 25 December). W = 1.5 and 2 um gave 62.3 and 32.6 mV at ss, MH1 then setting it.
   The set points moved by under 0.03 percentage points. Kept; the row is met.

setpoint_0p7, setpoint_1p0 and setpoint_1p4 (within 3 % of the 10 µA target)
-----------------------------------------------------------------------------

The detector balances against IREF/5 and holds that balance to within 0.82 % at every corner and frequency
(detector rows, peakdet bench). The set point rows miss by the bias tree's IREF error: 10.6 µA at tt, 9.70 µA at ss
and 13.2 µA at ff give 5.8 to 6.2 %, −3.8 to −3.4 % and 31.8 to 32.1 % (peakdet bench, each corner). No attempt
was made inside the amplitude loop, because the error lies in the bias tree's IREF branch.

setpoint_sigma (sigma of the balance at most 2 % over 20 samples at ss)
-----------------------------------------------------------------------

1. Kept circuit, squarers W = 1 µm, L = 20 µm with 12 µm resistor units: about 4.3 % over 8 samples at tt with an
   ideal 10 µA reference (scratch deck of the peakdet circuit). Over 20 samples at ss fed from the bias tree the row
   gives 7.19 %, of which IREF's own spread (sigma 0.68 µA) is most; the detector alone spreads by about 3.4 %
   (peakdet bench, ss, 20 samples).
2. Squarers of two W = 0.5 µm, L = 20 µm devices in series and 17 µm resistor units, for a larger swing at a quarter
   of the gain: about 2.7 % over 8 samples (scratch deck, tt), but the balance moved to +1.4 to +2.5 % with frequency
   and a squarer left saturation at its peak (peakdet bench, tt: −228 mV). Not kept.
3. The same with a diode of eight squarers' width for VC: about 2.5 % over 8 samples (scratch deck, tt); not carried
   to the bench for the same saturation reason. Stronger reference units (W = 4 µm, L = 20 µm NMOS and
   W = 16 µm, L = 10 µm PMOS) moved the balance to +1.3 to +1.7 % at tt (peakdet bench, tt). Not kept.

agc_stability (overshoot at most 20 %) with the square-law detector
-------------------------------------------------------------------

4. Square-law detector, current-mode integrator with R_z = 100 kΩ (three units) and C_agc = 30 pF: the amplitude
   settled at 9.84 µA, moved to 10.21 µA after the 5 % reference step and overshot by 429 % of the step (agcstep,
   tt, schematic, macro connected to the new ports outside the project, detector copies at 1.0).
5. The same with R_z of two units (about 67 kΩ at tt), so a third less proportional gain: overshoot 62.8 % of the
   step, with 11.06 µA before and 10.21 µA after the step, so the amplitude had not settled by 60 µs (agcstep, tt,
   same setup). Not carried into the cell, because the agc bench was not rerun with it.
6. The amplitude loop of function attempt 11 (R_z units at L = 55 um, 8.5 uA trims, 7.8 uA preset, servos in
   their slow mode): 2.65% at tt, 2.91% at ss and 11.17% at ff (agcstep, each corner, extracted core, step at
   60 us, 25 December). Debug transients of the same deck gave 2.3, 3.1 and 19.97% with R_z units at L = 44 um
   and 2.4% at tt with L = 66 um, where one ss mismatch sample ran the burst mode.

agc_stability and agc_step_worst on a settled loop, eight steps
----------------------------------------------------------------

The agcstep bench now steps a loop that has settled (from 100 us), up and down at four phases a quarter cycle
apart, and reports the worst of the eight. On the loop of attempt 6 it gives 21.91, 22.02 and 22.52% at tt, ss
and ff (agcstep, each corner, extracted core, 25 December). The figures below are from the bench's two decks run
by hand with only the agc cell's lines changed (debug transients of agcstep, extracted core, 25 December); each
is the worst of the eight steps.

7. R_z halved (units at L = 27.5 um) and C_agc as MIM capacitors of 60 and 90 pF: 15.7% and 6.9% at tt; the
   90 pF version 7.4% at ff. R_z at a third with 90 pF: 13.1% at tt. The crossover must come down and the zero
   must stay several times below it; 90 pF of MIM is three times the area budget's integrator.
8. The same 90 pF as 32 NMOS of W = L = 20 um in inversion, R_z halved: 43.7, 46.4 and 34.3% at tt, ss and ff.
   The channel's depletion capacitance to the substrate shorts R_z (see the note on the NMOS integrating
   capacitor).
9. 90 pF as 28 PMOS of W = L = 20 um in accumulation, R_z halved (85 kOhm at tt, agc bench): 7.1, 8.3 and 5.6%;
   but the wake-up took 29.5, 36.1 and 35.8 us against 18.5, 20.9 and 22.1 us before (wakeup, each corner,
   extracted core, schematic of the other blocks), and 47.2 us at ff with a 5 MHz clock.
10. 60 pF as 19 such PMOS, R_z units at L = 33 um: 12.4, 13.7 and 11.5%, wake-up 21.2, 24.7 and 28.8 us (wakeup
    decks with the same change, each corner, 10 MHz clock). Kept, as the balance between the step's overshoot
    and the wake-up time. The whole run of 25 December, 22:47 gives 12.48, 13.67 and 11.49% and
    21.2, 24.7 and 28.8 us (agcstep and wakeup, each corner, extracted core); both rows are met.

core_phase_mismatch (drawn core, at most 3 degrees on 20 samples at ss)
-----------------------------------------------------------------------

These runs are on the extracted core of ``signoff/niaquad_core.toml`` unless they say schematic.

1. First drawn core with the first-cut section cells: 0.03 to 11.2 degrees, 12 of 20 samples over 3
   (core bench, ss, 20 samples); 0.009 degrees without mismatch (core bench, ss).
2. The same bench on the core's schematic: 0.06 to 8.7 degrees, 11 of 20 over 3 (core bench, ss, 20 samples,
   schematic); 0.21 degrees without mismatch. The layout adds no systematic error, and the spread comes
   from the section cells' small XP and XN copies and uncascoded quiescent mirrors.
3. Tracks of each channel grouped by section, with the shared rails between the groups, which cut the
   coupling between z1 and z2 from 60 fF to 5 fF (Magic extraction of the core): 0.29 degrees without
   mismatch at ss against 0.009 degrees with the two sections' tracks side by side (core bench, ss,
   extracted). The grouped tracks gave section 2's nodes up to 20 fF more than section 1's, so the
   side-by-side tracks were kept.
4. The redesigned section cells (folded PMOS transconductor, cascoded copy bank of long units) in the
   same layout: 2.28 degrees without mismatch at ss against 0.075 degrees for their schematic (core bench,
   ss). The two sections' tracks side by side coupled them by 5.5 pF; see the note on section coupling.
5. Tracks kept apart by section with the sides swapped from row to row, VSS shields between the trunks,
   unit pairs alternating AB and BA, and the cells' later revision (copy-bank sinks at L = 4 um, switched
   servo sense): 0.24 degrees without mismatch at ss (0.18 on the schematic), and 0.35 to 3.30 degrees
   over the 20 samples, one over 3 (sample 8), at 0.85 to 1.05 MHz (whole configuration run, ss,
   extracted, IB1 = 8 uA).
   The same bench on the schematic gives 0.25 to 3.11 degrees, one over 3 (sample 15), so the miss is the
   cells' spread and not the layout's.
6. The cells' next revision (longer HOLD inverter in the servo's fast-mode switch) in the same layout:
   0.13 to 2.50 degrees over the 20 samples at 0.84 to 1.05 MHz, all within 3 (whole configuration run,
   ss, extracted, IB1 = 8 uA). The row is met.
7. The cells with push-pull pins and dummy gate loads, in the core redrawn for them with the pin units
   spread among their diodes (an earlier order of the pin groups): 0.085 to 3.41 degrees over the 20
   samples at 0.79 to 0.98 MHz, one over 3 (sample 14), at IB1 = 8 uA (core bench, ss, 20 samples,
   extracted). The schematic gives 0.067 to 3.56 degrees at 0.93 to 1.13 MHz, one over 3 (sample 15, core
   bench, ss, 20 samples, schematic). See the note on the push-pull pins and the core's frequency.
8. Pin groups in their final order and IB1 = 9.5 uA, which puts the extracted core at 0.991 MHz without
   mismatch: 0.047 to 2.78 degrees over the 20 samples at 0.88 to 1.07 MHz, all within 3 (whole
   configuration run, ss, extracted). The row is met. The schematic gives 0.020 to 3.55 degrees at 1.04
   to 1.26 MHz, one over 3 (sample 15, core bench, ss, 20 samples, schematic).

9. MPZB at W = 8 um (see section_margin, not kept) in the redrawn core: 0.052 to 3.84 degrees over the 20 samples,
   one over 3 (sample 20), at IB1 = 9.5 uA (core configuration run, ss, extracted, 25 December). The redrawn
   layout extracts its devices in another order, so each sample draws other mismatch than before. The same
   20 draws on the core's schematic give 0.02 to 4.11 degrees with MPZB at W = 4 um, one over 3 (sample
   10), and 0.02 to 4.11 degrees at W = 8 um, two over 3 (sample 10, and sample 17 at 3.08 against 2.94),
   the new diode adding at most 0.17 degree to a sample (core bench deck on the schematic core, by hand,
   ss, 20 seeds). One or two samples in twenty lie over 3 degrees whichever draw is taken, so the row's pass
   with the kept layout (0.094 to 2.60 degrees) rests on its draw; the schematic's 4.11 degrees in sample 10
   says as much.
10. The redesigned cccdta (z source from the fold sources' units, bipolar z correction with its preset,
    standing sinks, copy bank of W = 10 um units) in the core redrawn for it, with the trunks in the
    alphabetical order of their nets: 0.106 to 3.096 degrees over the 20 samples at 1.12 to 1.18 MHz,
    three over 3 (samples 1, 16 and 19), and 0.88 degrees without mismatch against 0.13 for the schematic
    (core configuration run and core bench, ss, extracted, IB1 = 9.5 uA, 25 December). See the note on the
    trunk order.
11. The same core with the trunks in mirror order: 0.072 to 2.10 degrees over the 20 samples (mean 0.82,
    standard deviation 0.73), all within 3, and 0.40 degrees without mismatch (whole run of the core's
    configuration, 25 December, 10:21, and core bench, ss, extracted). The row is met. The bench's
    IB1 of 9.5 uA puts these cells at 1.16 MHz extracted and 1.38 MHz on the schematic, above the 1 MHz at
    which the row is defined.

phase_stretch (quadrature error at most 1 degree at tt) and the section's pin skew
----------------------------------------------------------------------------------

The redrawn section gave 2.83 degrees in the macro (spectrum, tt, schematic) and 2.25 degrees between OUTA
and the inverted OUTB (section bench, tt, schematic), see the note on the pin skew.

1. Pins push-pull, five units of each side's PMOS bank less five NMOS units of the other side: 1.63
   degrees at tt (section bench, tt, schematic). The unequal gate loads of the servo sense remained.
2. The same with dummy gate loads on the side 2 PMOS diode and the side 1 NMOS diode: 0.66 degrees at tt,
   0.78 at ss and 0.94 at ff (section bench, each corner, schematic). Kept.
3. The same section in closed loop with the first cut's amplitude loop: 1.70 degrees at tt (spectrum, tt,
   schematic, a copy outside the project, see the closed-loop check below), against 2.83 degrees before.

hd3_trim_low (at most -46 dBc)
------------------------------

1. Redrawn section as handed over: -43.5 dBc at tt (cccdta bench, tt, schematic).
2. Push-pull pins and dummy gate loads: -42.7 dBc at tt, -43.6 at ss and -41.1 at ff (cccdta bench, each
   corner, schematic). The dummies add gate to the bank diodes, whose node makes this harmonic.
3. Sink bank fed at twice the current (Mk and the NMOS diodes at W = 40 um): -42.0 dBc at tt and -39.0 at
   ff (cccdta bench, tt and ff, schematic). Not kept.

With the wide-swing host sources the kept circuit gives -41.6 dBc at tt, -44.1 at ss and -36.4 at ff (cccdta
bench, each corner, schematic, 24 December).

copy_ratio (at most 1%)
-----------------------

1. Redrawn section as handed over: 1.26% at tt, XN (cccdta bench, tt, schematic).
2. Push-pull pins and dummy gate loads: 1.62% at tt (DP), 1.18% at ss (DP) and 2.84% at ff (OUTA) (cccdta
   bench, each corner, schematic). At DC the pin and detector copies are within 0.2% of their sizes at ff
   (operating point of the same deck), so the loss at 1 MHz is dynamic. The PMOS half of XP and XN, one
   W = 10 um unit against a W = 20 um diode, is 3.8% high at DC at ff.
3. Sink bank fed at twice the current, for a faster NMOS diode node: 1.68% at tt and 2.08% at ff (cccdta
   bench, tt and ff, schematic). Not kept, because hd3_trim_low fell by 2 dB at ff.

With the wide-swing host sources the kept circuit gives 1.77% at tt, 1.15% at ss and 4.38% at ff (cccdta bench,
each corner, schematic, 24 December); the ff figure grew because the bank now runs at the bias tree's true
current at ff instead of 31% above it.

Closed-loop check of the push-pull pins
---------------------------------------

The macro with the redrawn amplitude loop does not settle yet, so the section was checked in a copy of the
macro outside the project that connects the first cut's detector, integrator and window comparator, with
the detector copies at 1.2 times as that detector expects. The first search run stopped at power-down
release with "Timestep too small" at the integrator's PD inverter (see the note on the release timestep),
and the copy was run with gear integration. The result (spectrum, tt, schematic, that copy): IB1 =
6.70 uA, 0.9953 MHz, amplitude error 6.06%, THD -28.94 dBc on OUT90 (-34.5, -37.2 and -29.9 dBc on OUT0,
OUT180 and OUT270), 1.70 degrees of phase error and 0.441 mA of supply current. The same check gave
-27.7 dBc and 2.83 degrees with single-ended pins (see the note on the release timestep). The second
section's outputs carry 5 to 8 dB more distortion than the first's, so the two sections do not work at
the same point in the loop. That difference and the 1.0 degree beyond the section bench's pin skew are
not explained yet.

6. R_z of three units at L = 22 µm (68.6 kΩ at tt, agc bench) in the cell, macro as connected in the project:
   118.6 % (agcstep, tt, schematic). The figure is not a step response. The oscillation died about 15 µs after
   release and was absent at the step (0.16 µA before it), restarted near 88 µs, rose to 94.5 µA peak to peak
   of i0 - i180 near 95 µs and settled at 10.8 µA by about 105 µs. The start-up failure (function_typ, attempts
   5 to 8) has to be closed before this row can be judged.

7. Start-up closed (error node held at VDD in power-down, preset from four trim units, BIAS of 64 clocks) and the
   step taken at the detector's reference input as before: 459% at tt (agcstep, tt, schematic). In the redesign
   IREF also biases the trim sources, so that stimulus moves the loop gain as well as the reference; the bench now
   adds 0.1 uA to each of the two 2 uA reference strings instead.
8. Reference strings stepped alone, R_z of three units at L = 22 um: 34.8% at tt (agcstep, tt, schematic). In
   debug transients of the same step with 3, 4, 5, 6 and 7 units the overshoot was 30.7, 22.1, 16.5, 12.8 and
   10.7% (tt, schematic, 120 us, PD released at 1 us).
9. Units at L = 44 um (about 137 kOhm): 25.2%; at L = 66 um: 19.6%; at L = 88 um: 20.5% (agcstep, tt, schematic,
   host sources of the wide-swing cascode). L = 66 um is kept. ss and ff were not run with it.

wakeup (at most 50 µs)
----------------------

1. Redesigned section and amplitude loop, R_z of three units at L = 22 µm: no value (wakeup, tt, schematic).
   The oscillation died about 15 µs after release and was not back by 100 µs, so only 9 whole cycles of
   i0 - i180 were found. READY rose at 32.4 µs with no oscillation, because section 2's z offset reaches the
   detector as a DC current that the square-law sum counts as amplitude (see the section's note on the z
   nodes at hold release).
   The same bench run with the 5 MHz clock, whose BIAS state lasts 6.4 µs, gave 37.4 µs (wakeup, tt,
   tclk = 200 ns), and with the 20 MHz clock it found only 10 whole cycles (wakeup, tt, tclk = 50 ns). The
   start-up transient therefore outlasts BIAS at 10 MHz and 20 MHz.
2. Error node held at VDD in power-down, preset from four trim units, BIAS of 64 clocks: 16.2 us at 10 MHz,
   16.8 us at 5 MHz and 41.1 us at 20 MHz (wakeup, tt, schematic, R_z units at L = 22 um, host sources of the
   earlier design). ss and ff were not run.
3. BIAS of 128 clocks, so that the 20 MHz clock gives the 6.4 us that 64 clocks gave at 10 MHz. Before the
   change the 20 MHz run was not settled 20 cycles before the end of an 80 us record, and READY rose at
   60.7 us (wakeup, tt, extracted core, IB1 = 9.4 uA, with the pulse clock and with the sine clock alike).
   After it: 26.2 us at 10 MHz, 38.9 us at 5 MHz and 17.7 us at 20 MHz (wakeup, tt, extracted core).
4. The amplitude loop of function attempt 11: 27.6 us at tt, 25.6 us at ss (not settled before) and 41.6 and
   19.6 us at 5 and 20 MHz at tt (wakeup, tt and ss, extracted core, 25 December).

phase_mismatch, amplitude_mismatch and quadrature_settled (20 samples at ss)
-----------------------------------------------------------------------------

1. Cells of the drawn core with the amplitude loop's 4.5 uA preset: 10 of the 20 samples gave no value, five
   ran the burst mode near 0.47 MHz (132 to 145 degrees), and five reached a sine near 1.1 MHz at 2.21 to
   9.22 degrees, 6.6 to 19.1% and 0.13 to 15.9% (quadrature, whole run of 24 December, 22:19, extracted core).
2. The amplitude loop of function attempt 11: 14 of the 20 gave a value, 13 of them a sine near 1.1 MHz at
   1.81 to 11.13 degrees with settling of 0.13 to 5.0% (one 99% while still growing), and one the burst mode
   at 124 degrees; of the six without a value, five had too few whole cycles (6 to 39) and one none
   (quadrature, ss, 20 samples, extracted core, signoff sim, 25 December).
3. The same with the servo sensing a tenth of each side through single devices instead of the stacks, and
   its degeneration nine times longer, so that the loop keeps the slow mode's speed (debug transients on a copy
   of the extracted netlist): 4.71 to 6.91 degrees in four of six samples, one with too few cycles, and the
   nominal run settling by 4.0% at ss and 1.26% at tt; the outputs of section 2 kept 3.2 uA of DC at tt.
   Not kept. The remaining spread comes with the output DC, which neither servo removes within the record,
   and with the latch during BIAS (see the section's notes on output DC and on the servo's fast mode).

CI wall time (at most 40 minutes on 8 cores)
---------------------------------------------

1. Macro rows on the extracted core with a 10 MHz pulse clock, a 5 ns step limit and records of 100 to 120 us
   at IB1 = 6 uA: the whole run did not finish within 7200 s. The spectrum and tuning runs took 33 minutes,
   the 21 quadrature runs 13 to 21 minutes each.
2. The clock made a sine, so that its edges set no breakpoints, and the step limit raised to 10 ns. In a
   20 us transient of the quadrature deck (tt, extracted core) the time points fell from 9,734 to 2,667
   and the analysis time from 48.8 to 24.4 s, with the outputs' peak-to-peak within 0.5%. The spectrum run
   at tt then gave 1.0043 MHz, 3.96% and -34.45 dBc, against 1.0043 MHz, 3.98% and -34.46 dBc before.
   Quadrature, wake-up and step records shortened to 90, 80 and 110 us at the 1 MHz IB1 (9.4 uA), and the
   16 uA tuning run to 60 us. A whole `.ci/run` then took 3742 s, with both configurations side by side.
3. A step limit of 20 ns: a 40 us transient took 162 s against 101 s at 10 ns (quadrature deck, tt,
   extracted core), because the larger steps were rejected more often. Not kept.
4. The amplitude loop of function attempt 11, with nothing else running on the machine: a whole `.ci/run` took
   881 s on 8 cores (25 December, 01:36, fresh clone, empty HOME), with 829 s for the macro's configuration and
   524 s for the core's, side by side. The row is met. The 3742 s of attempt 2 were taken with up to four debug
   transients beside the run and with the ss runs in the burst mode; how much each of the two cost was not
   measured.

model_agreement (model frequency within 3% of the transistors' at the same IB1)
-------------------------------------------------------------------------------

Attempts 1 to 5 were made on the previous cccdta, whose sections had about 45 degrees of excess phase and
whose pins carried up to 5 uA of DC. Every run of theirs is the model bench through ``signoff sim`` (block
runs on the extracted core and the schematic cells, then the model, then one 100 us macro transient on the
extracted core at the model's IB1 for 1 MHz), unless it is named a debug transient or a hand run of the
model deck.

1. One excess pole per section placed, as the section bench reads it, by the phase at 1/(2 pi Rn C): with
   the extracted core's 51.8 and 44.5 degrees at IB1 = 8 uA, the model gives 0.946 MHz at IB1 = 9.60 uA
   where the transistors give 1.031 MHz, 8.2% (hand run of the model deck from the tt run of attempt 2,
   the other parameters unchanged). On the extracted core 1/(2 pi Rn C) lies 40 to 55% above the loop's
   180 degree frequency, and a single pole fitted so far away is wrong at the frequency where the loop runs.
   Not kept.
2. The pole placed by each section's phase at the opened loop's 180 degree frequency, and gm RK as the gain
   there less the pole's and the allpass's magnitude: 2.99% at tt (model 1.0000 MHz at IB1 = 9.60 uA,
   transistors 1.0308 MHz) and 5.11% at ss (1.0002 MHz at 8.64 uA against 1.0541 MHz). An AC run of the
   opened core at the model's IB1 and the trim that the model settles at (3.53 uA) puts the loop's 180
   degrees at 1.003 MHz, so the fit holds to 0.3%. The macro's trim in a debug transient is 3.43 uA, and a
   closed core alone with a fixed trim of 3.53 uA runs at 1.008 MHz (40 us debug transient, tt). The
   difference lay in the running macro, where section 2's output DC, through the detector's sum of squares,
   put a ripple of 0.40 to 0.45 uA peak to peak at the oscillation frequency on the trim (debug transients,
   tt, extracted core).
3. Each section's output DC added to the detector's inputs and the pins, and a measured coupling from each
   tail to the next section's input (0.010 and 0.059 A/A at IB1 = 8 uA) driven by the trim's ripple: 4.25%
   at tt (model IB1 9.79 uA, transistors 1.0443 MHz). With the detector's measured pole (3.22 MHz) added,
   4.61% at tt. The coupling moves the model's frequency down where the trim ripple moves the transistors'
   up, so it does not describe the mechanism. Not kept.
4. Attempt 3 without the tail coupling, keeping the DC offsets, the detector's pole and the error node's
   capacitance, with the loop at the break opened at DC as well: 4.50% at tt. The break's 100 H inductors
   read C 3 to 9% low at 20 kHz. Not kept.
5. Attempt 4 with the plain break of the core bench: 3.04% at tt (model 0.9999 MHz at IB1 = 9.61 uA,
   transistors 1.0313 MHz). The model's amplitude is 6.99% under 10 uA against the transistors' 7.96%,
   where attempt 2 gave 0.45%. Kept until the cccdta was redesigned.

On the redesigned cccdta, with each section's z DC set by construction and the bipolar correction on node
S, the model loses its output DC terms and the bench fits at IB1 = 6 uA, near the new IB1 for 1 MHz. The
row is then met at every corner without an attempt: 0.052% at tt, 0.334% at ss and 0.161% at ff (model,
each corner, schematic core, 25 December). The figures are in the model's page.

Attempts on the circuit of the drawn core's review
==================================================

The cccdta, the section bench, the power-down control and the drawn core were changed on 25 December (the
design review's findings G1 to G7). The attempts below were made on the new circuit. A hand-run section deck
is the section bench's circuit with its own control section, run with ngspice at tt; a ring operating
point is the DC solution of the core's two sections with the bias tree and the trim held at its nominal
current, at ss, 1.62 V, -20 C, seeds 1 to 20, schematic; both are debug runs outside the sign-off tool.

excess_phase (at most 15 degrees at IB1 = 2, 9.4 and 16 uA)
-----------------------------------------------------------

At IB1 = 16 uA, tt, the hand-run deck puts about 11 degrees in the z node (0.33 pF against RK), 2 degrees in
the PMOS bank and 21 degrees in the NMOS bank, which is a second mirror behind the PMOS bank.

1. Servo stacks and dummies off the bank gates, standing current of Iq/2 in the fold sinks (kept): 27.9,
   24.6 and 33.0 degrees at tt, ss and ff, from 5.2 and 19.8 degrees at 2 and 9.4 uA at tt (section, each
   corner, schematic). The old cell gave 47.2 degrees at tt and 16 uA (hand-run deck of the old bench).
2. Standing current of Iq/4: 26.1 degrees at ss and 39.0 at ff (section, ss and ff, schematic). Not kept,
   because the 85 C end of the tuning needs the faster bank.
3. Bank units: the NMOS bank at L = 1 um gave 3.1 degrees less at tt and 16 uA, the PMOS bank at L = 0.5 um
   5.3 degrees less and both 8.3 degrees less, about 19.6 degrees (hand-run deck); the NMOS bank diode fed
   at twice and four times the current gave 1.4 and 0.7 degrees less. Not kept: the shorter units raise the
   mismatch of the copies that set the pins' and the next section's DC. Taking each pin's NMOS half from a
   pair of its own, which removes the second mirror, was costed at about 150 uA of supply and not drawn.

section_margin (at least 50 mV at every corner)
-----------------------------------------------

The worst device at ss is the sense copy's PMOS unit, which carries the same current as every bank copy; at
IB1 = 16 uA the standing current raises the bank current from 3 to 7 uA.

1. Correction sink W = 8 um with 400 kohm: 62.9 mV at tt, 30.0 mV at ss, 79.3 mV at ff (section, each corner,
   schematic).
2. Standing current of Iq/4 and 480 kohm: 48.3 mV at ss, 20.0 mV at ff, where the correction sink leaves
   saturation (section, ss and ff, schematic).
3. Correction sink W = 20 um with 440 kohm (kept): 62.7, 29.7 and 48.9 mV at tt, ss and ff (section, each
   corner, schematic).
4. Source units of W = 16 um with 220 kohm and a 50 pF integrator: 62.9, 30.1 and 99.2 mV (section, each
   corner, schematic).

phase_mismatch, amplitude_mismatch and quadrature_settled (20 samples at ss)
----------------------------------------------------------------------------

1. The new cccdta with the old power-down control, schematic core: 19 of 20 samples with a sine at 0.52 to
   2.90 degrees (sigma 0.71), amplitude errors of 0.5 to 49.7%, settling 0.28 to 4.2%; sample 13 gave no
   value (quadrature, ss, 20 samples, schematic core, IB1 = 6.3 uA). The low amplitudes come with the
   correction at its end, see the note on the correction's range.
2. The kept circuit with the new power-down control, extracted core: 7 of 20 samples without a sine (latched
   with up to 8 uA of DC and no oscillation); of the 13 others, 12 at 0.79 to 3.61 degrees and one at 117
   degrees, amplitude errors 10.6 to 53%, settling 0.08 to 10.6% (quadrature, ss, 20 samples, extracted core,
   IB1 = 8.2 uA).
3. Source units of W = 16 um, the same units as the fold sources: 13 of 20 samples without a value
   (quadrature, ss, 20 samples, extracted core); the nominal correction nodes sat at 1.08 to 1.15 V at
   9.4 uA, near their top (pindc, ss, extracted core). See the note on the source units.
4. Source units of W = 16 um with the integrator doubled to 50 pF and the degeneration halved to 220 kohm,
   so that the correction's gain and range double at the same unity gain: 8 of 20 without a value, the other
   12 at 0.57 to 4.36 degrees and 5.1 to 56% (quadrature, ss, 20 samples, extracted core); the nominal
   correction nodes stayed between 0.69 and 1.0 V at every IB1, but the pins' DC rose to -1.34 uA at tt and
   16 uA (pindc, tt, extracted core). Not kept.

Ring operating points on the schematic show the range that is needed: the kept correction sits at its end
in 7 of 20 seeds, and with +-2 uA of range in none (see the note on the correction's range). Three ways to
that range were tried on the section bench and dropped: a fixed 0.8 uA source on z with 200 kohm gave 1.55
degrees of correction phase and -6 mV of sink margin at ff; a sense attenuated four times through a diode
at P's voltage gave 120 to 180 nA of systematic residual; the correction taken at the bank diode's node
left the sink out of saturation by 155 to 333 mV.

wake_peak (at most 15 uA between release and READY)
---------------------------------------------------

1. Replica of Ms alone: about +-30 uA through BIAS (the power-down control's first cut, in its notes).
2. Replicas of the whole n-side loop: 51.4 uA at tt on the old core (the power-down control's notes).
3. The same control with the new cccdta: 106.6 uA at tt and 85.6 uA at ss (wakeup, tt and ss, schematic
   core). The peak lies 1 to 2.5 us after release, while N1 and N2, held at VSS in power-down, charge to
   their operating point through the loops' followers; z meanwhile sits at its rail and the banks run at
   their full current. Through the rest of BIAS the outputs carry 13 uA, the 10 mV kick through Rn.
4. The same on the extracted core: 100.2, 87.7 and 68.7 uA at tt, ss and ff (wakeup, each corner, extracted
   core, whole run of 25 December, 11:10).

tune_high (1.4 MHz or more at IB1 = 16 uA, -20 and 85 C)
--------------------------------------------------------

1. The new cccdta on the schematic core: 1.762 MHz at tt 85 C, 1.620 at ss 85 C and 1.934 at ff 85 C, and
   2.09 to 2.49 MHz at -20 C, every end a regulated sine (tuning, each corner, schematic core, 25 December).
2. The same cells drawn and extracted: 1.749 and 1.389 MHz at tt, -20 and 85 C, no value at ss (at -20 C
   18 whole cycles in the 60 us record, at 85 C 28% off 10 uA), 1.874 and 1.482 MHz at ff (tuning, each
   corner, extracted core, whole run of 25 December, 11:10). The drawn core's wiring raises each section's
   excess phase at 16 uA from 27.9 degrees (section bench, schematic) to 47.6 and 54.7 (model bench,
   extracted core, tt).
3. The end at 16 uA given a 100 us record, as the end at 2 uA has, so that the -20 C end at ss settles
   within the record: 1.746 and 1.389 MHz at tt, 1.632 and 1.302 MHz at ss, 1.874 and 1.479 MHz at ff, -20 and
   85 C, every end a sine within 2.4% of 10 uA (tuning, each corner, extracted core, whole run of 25 December,
   11:55). The bank variants of
   excess_phase attempt 3 (up to 8.3 degrees less at 16 uA on the schematic) were not drawn, for the
   matching reason given there.
