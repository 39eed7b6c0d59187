Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the
specification. Each finding below was worked as a concrete failing case, and the plan or the circuit was
changed. No limit was eased. The last column names the bench or run that covers the finding. Where that run
belongs to a part that is not built yet, the row says so, and the part is listed as open in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Wake-up from a gain preset of 1.3 with a slow amplitude loop overshoots two to three times and needs
       60 to 200 us to recover, against 50 us.
     - blocks wakeup
     - C_agc is preset during BIAS to a trim that gives a loop gain near 1.05, N1 is released from a charge
       about 12 mV above its quiescent level, the integrator is degenerated so that it never slews, and the
       crossover is near f/10 with the zero below it.
     - wakeup and agcstep benches at every corner
   * - R2
     - At the top of the IB1 range at ss, 1.62 V, -20 C the translinear stack and the follower leave
       saturation, so Rn follows VDD instead of IB1.
     - blocks tune_high at ss
     - Loop devices are W/L 40 at about 3 uA, fed from a plain PMOS source; the fold node sits near 1.0 V
       behind a grounded-gate PMOS.
     - section bench prints sat_margin_mv with IB1 at 16 uA; tune_high at ss and at both temperatures
   * - R3
     - Copies into z made of 0.15 um PMOS give a gain-of-two error with sigma near 4.7%, about 2 degrees of
       phase error.
     - blocks phase_mismatch
     - Every copy into z is an NMOS of W = 40 um, L = 1 um (40 um2); the gain of two is two unit devices.
     - cccdta bench prints gain_ratio_np; phase_mismatch over 20 samples at ss
   * - R4
     - A running clock in power-down costs about 5 uA at ff, and a co-simulated sequencer draws nothing in
       ngspice, so pd_current would pass falsely.
     - blocks pd_current
     - The sequencer gates its clock with a latch-based gate (the kit's dlclkp after synthesis) while PD is
       high, and the host must drive CLK with logic edges.
     - Icarus test of the sequencer checks that no gated edge reaches the registers; pd_current at ff, where
       the powerdown bench simulates the synthesised netlist on the standard-cell SPICE models
   * - R5
     - A pair modulated to 0.5 gives HD3 of -33 to -41 dBc, and -25 dBc at the low trim end.
     - costs thd margin
     - Tail 6 uA for a 1 uA swing of each side (modulation 0.33).
     - cccdta bench prints hd3_trim_low_dbc and hd3_trim_high_dbc; thd at every corner
   * - R6
     - Timing counted in clocks breaks at the ends of the clock range.
     - blocks wakeup at the clock ends
     - CLK range 5 to 20 MHz, BIAS 128 clocks (6.4 us at 20 MHz, long enough to charge the n nodes), RUN timeout 1024 clocks.
     - wakeup at 10 MHz; the project's own rows wakeup_5mhz and wakeup_20mhz
   * - R7
     - A detector reading a 10 uA pedestal turns a 1% copy offset into a 2% amplitude error.
     - blocks amplitude_mismatch
     - The detector inputs are the pedestal-free differences of the two sides of each transconductor.
     - wincomp bench prints its offset; amplitude_mismatch over 20 samples
   * - R8
     - With z near 0.8 V the transresistor gate needs VDD or more at ss.
     - blocks every row at ss
     - z and VR sit near 0.4 V, held by a flipped follower; the gate stays 0.24 V under VDD at ss.
     - transres bench prints rk_kohm, vg_headroom_mv and sat_margin_mv; function at ss
   * - R9
     - A detector fed with the trimmed tail's DC moves the set point with the trim.
     - blocks function
     - The detector sees no DC; the reference carries a fixed fraction of IB2.
     - function and function_typ; agcstep
   * - R10
     - Excess phase of each section lowers f below 1/(2 pi Rn C), which a model without it misses.
     - blocks model_agreement
     - The section bench measures the phase at 1/(2 pi Rn C). The schematic shows 12 degrees, far more than
       the plan's 1.4 to 3, mostly from the z node (see the section note).
     - section bench prints excess_deg; the model that takes it is not built yet
   * - R11
     - Faults and the extracted configuration push CI past 40 minutes.
     - minor
     - Faults will aim at short rows at one corner.
     - the CPU time per microsecond and the CI wall time are reported with each landing
   * - R12
     - A large internal signal at the bottom of the IB1 range raises f_low.
     - minor
     - Internal signal 1 uA peak into each input.
     - tune_low at ff and both temperatures

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Pushing a current into either input raises both the sink and the fold currents, so all-NMOS copies
       add the n current at z instead of subtracting it, and the section never reaches 90 degrees.
     - blocks function
     - The p input takes the direct copy of the previous section and the n input the inverted one, while
       every z copy stays NMOS.
     - section bench (90 degrees at f90_mhz); spectrum at every corner
   * - S2
     - A DC offset in id rides on the difference the detector reads, so regulating on the largest peak
       settles the amplitude low.
     - blocks amplitude_mismatch
     - The peaks of all four inputs are held apart and the integrator regulates on their mean.
     - peakdet bench prints offset_pair_shift_pct; amplitude_mismatch over 20 samples
   * - S3
     - The tuning rows pass on a decaying ring or a badly wrong amplitude.
     - blocks tune_low and tune_high
     - The tuning bench measures after settling and fails unless all four outputs hold within 20% of 10 uA.
     - tuning bench at every corner and both temperatures

Review of the first cut
-----------------------

The first cut was read again against the corners and mismatch. The fixes of D1 to D7, D9 and D10 were
designed and run at their block benches and on the drawn core, and are now in the macro (see the redesign
notes). The last column names the rows of the sign-off configuration that cover each fix; their figures at
each corner are in the README's results table, from the last whole run, and the rows still missed are in
``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The peak detector's fixed droop makes its reading depend on the period (amplitude 24 to 97% high at
       0.4 MHz), and its reference uses devices unlike the signal path's, so the set point moves by 10% over
       the corners.
     - blocks function, tune_low
     - A quadrature square-law detector (id1^2 + id2^2 has no ripple and no frequency term), its
       reference taps built from the same unit resistors and squarers.
     - rows detector_0p7, detector_1p0, detector_1p4, setpoint_0p7 to setpoint_1p4 and setpoint_sigma
       (peakdet bench, 20 samples at ss for the sigma); in the macro function, tune_low and tune_high
   * - D2
     - The integrator's PMOS pair leaves saturation at ss (-28 mV), so the amplitude loop has no gain there.
     - blocks wakeup and agc_stability at ss
     - a current-mode integrator with no input pair.
     - row agc_margin (agc bench, every corner, both trim ends); in the macro wakeup and agc_stability
   * - D3
     - Two PMOS follower drops in one stack leave the transconductor pair 98 mV of Vds at ss, THD -16.4 dBc.
     - blocks thd at ss
     - PMOS pair directly on z and VR, degenerated, folded by NMOS cascodes.
     - rows section_margin (section bench, IB1 = 16 uA, every corner), hd3_trim_low and hd3_trim_high; in
       the macro thd
   * - D4
     - Single short PMOS copies follow their drain voltage, amplitude 61% high at ff.
     - blocks function at ff
     - one bank of L = 1 um units, each copy cascoded; pins push-pull.
     - row copy_ratio (cccdta bench, every corner, each copy into its real next stage); in the macro
       function
   * - D5
     - XP and XN from 0.5 um2 devices set each section's p-to-n balance with about 12% sigma.
     - blocks phase_mismatch
     - XP and XN from the same cascoded bank, identical in structure; quiescent sources of 64 and
       128 um2.
     - row core_phase_mismatch of the core's configuration (20 samples at ss, extracted); in the macro
       phase_mismatch and amplitude_mismatch (20 samples at ss, core extracted)
   * - D6
     - A voltage servo beside the pair leaves about 0.9 uA of DC in id.
     - blocks amplitude_mismatch
     - the servo integrates a copy of the output difference, the balance is cascoded.
     - rows servo_residual and servo_phase (section bench, every corner), and the planted fault
       servo_sense_cascode, which servo_residual catches
   * - D7
     - One triode device with a gate divider tuned at tt is not the two-MOSFET transresistor.
     - blocks thd at ss and ff
     - two matched triode devices whose gates sit one replica Vgs above VR and above z.
     - rows transres_hd2, transres_hd3 and transres_margin (transres bench, every corner)
   * - D8
     - The quadrature bench scored the last 20 cycles of an 80 us record with no settling test.
     - blocks phase_mismatch, amplitude_mismatch
     - The record is 90 us at the 1 MHz IB1 (9.4 uA), and the bench prints settling_pct, the amplitude change
       between the last 20 cycles and the 20 before.
     - rows quadrature_settled (20 samples at ss) and quadrature_settled_typ; oscmeas tests of settling
   * - D9
     - Block benches fed from ideal sources hide the copy ratios and the detector's node.
     - hides D4
     - block benches take bias from the bias tree on host PMOS sources and load each block with
       its next stage.
     - every block bench of the configuration; the host sources themselves were found off their current
       at the corners and redrawn (see the bench note on the host sources)
   * - D10
     - The leaf schematics were grids of labels.
     - readability
     - cccdta, transres, peakdet, agc and wincomp redrawn with wires.
     - the schematics in xschem/; the layout's LVS is read against cccdta and transres
   * - D11
     - The command benches wrote the sequencer image's absolute path into d_cosim, which ngspice lowercases,
       so the spectrum bench failed in a clone under a folder with capitals.
     - blocks spectrum in such a clone
     - bench/macro.tcl links the image into the run folder as niaquad_seq.vvp and fails when the log shows
       that it did not load.
     - spectrum at tt in a clone under a folder with capitals (0.999 MHz, 6.84%); CI in such a folder

Findings on the extracted core
------------------------------

Found in the macro's rows once the core was simulated from its layout; each names the debug runs and the note
that record it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - At ss the extracted core needs a trim near the top of the old 6.5 uA range; from the 4.5 uA preset the
       sine grew past the target and the detector's kick through R_z threw the trim to zero, a burst about
       every 2.2 us instead of the sine.
     - blocks function, thd, wakeup and agc_stability at ss
     - trim sources of 8.5 uA, preset of 7.8 uA, R_z units at L = 55 um (amplitude loop's note on the burst
       mode at ss)
     - spectrum, wakeup and agcstep at every corner; agc bench (agc_margin)
   * - E2
     - The z servos' fast mode integrates the clipped or latched outputs during BIAS and runs the servo nodes
       into VSS, leaving DC on the outputs that the detector reads as amplitude.
     - blocks phase_mismatch, amplitude_mismatch and quadrature_settled at ss
     - the macro ties the core's HOLD low, so the servos run in their slow mode (section's note on the
       servo's fast mode); the cost at ff -20 C is listed under tune_low in the attempts
     - quadrature at ss, 20 samples; tuning at ff -20 C

Review of the drawn core
------------------------

The drawn core met its own configuration, but the macro carried up to 6 uA of DC on section 2's pins, each
section added about 45 degrees of excess phase at the top of IB1, and the outputs clipped at 50 uA during
BIAS. The findings and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - z's DC was a balance of large currents held by a servo that could only sink (Mpz at 5.94 Iq against
       six sinks of about 6 Iq), and XP and XN were halves of a W = 20 um diode copied by W = 10 um devices.
       Section 2's servo sat at its rail in the loop and its pins carried 3.5 uA of DC at tt.
     - blocks phase_mismatch, amplitude_mismatch, thd at ff and tune_high at -20 C
     - Mpz is six units of the Mpr unit, the same units as the fold sources that set the sinks' DC, behind a
       grounded-gate cascode that gives it the fold sources' Vsd; every copy-bank device is built of W = 10 um
       units; the correction is bipolar, sinking the transresistor's 0.7 uA gate-shift current at mid-range
     - project rows pin_dc (every corner, IB1 = 2, 9.4 and 16 uA, with each correction node printed) and
       pin_dc_typ (the z-source fault); phase_mismatch and amplitude_mismatch at ss
   * - G2
     - The servo nulled a ratio of series stacks (nine PMOS against eight NMOS units), not the current that
       leaves the section, and its stacks and dummies loaded the bank gates; its fast mode was tied off.
     - blocks servo_residual at the pins, adds to G3
     - the correction senses one copy of the XP structure (a W = 10 um PMOS unit and a W = 10 um NMOS unit
       with their cascodes); no fast mode is drawn, the integrator is preset from a replica while RUN is low
     - servo_residual read at the pins and servo_phase (section bench); the sense-cascode fault F2
   * - G3
     - The copy bank's pole did not follow IB1, so each section added 44.7 degrees of excess phase at
       IB1 = 16 uA (section bench, 27 C).
     - blocks tune_high at 85 C
     - a standing current of Iq/2 in each fold sink, the servo stacks and dummies off the bank gates
     - project row excess_phase (section bench at IB1 = 2, 9.4 and 16 uA); tune_high at 85 C
   * - G4
     - The section bench hid G1: 1 MOhm on P and N gave the servo 1.75 uA of room where the loop left 0.145 uA.
     - hides G1 at the block
     - the section bench drives P and N from a previous section and loads XP and XN with a next section, with
       no resistor on any node
     - section bench
   * - G5
     - The start forced currents: N1 and N2 discharged to VSS, about 1 uA forced into N1 for the whole of
       BIAS, and a trim preset of 7.8 uA at every corner, so the outputs clipped at 50 uA during BIAS.
     - blocks wake_peak
     - C1 and C2 preset from replicas of the n-side input loop, C1 fed IB1/4 more; the trim preset from two
       units of the trim device
     - project row wake_peak (wakeup bench, every corner)
   * - G6
     - The servo integrators kept their charge in power-down, so a wake-up 2 us after a short power-down
       differed by 4 to 5% from a cold one.
     - costs wake-up repeatability
     - every integrating node is set while PD is high: the z corrections (preset while RUN is low), C_agc,
       the detector, C1 and C2
     - ``make rewake`` (one run at tt, outside CI): 0.1% between the cold and the second wake-up, recorded
       in the power-down notes
   * - G7
     - At ss, 1.98 V, -20 C READY rose with the outputs at 3.0 to 3.6 uA peak.
     - blocks READY's meaning
     - G1 removes the DC that the detector read as amplitude; the wakeup bench checks the window
     - project row ready_window (wakeup bench, every corner); spectrum and wakeup at the three crossings
       (range crossings notes)
   * - G8
     - The core took 3.69e5 um2, about five times the plan's 300 x 250 um for the whole macro.
     - costs area
     - open: the core was redrawn for the new cells at 3.41e5 um2, but the compact folded groups are left to
       the next revision
     - the goal on niaquad_core.area_um2, listed in ``signoff/pending``
   * - G9
     - A 5% reference step on the settled loop overshoots 22% at every corner; the crossover near f/3 leaves
       too little phase.
     - blocks agc_stability
     - R_z cut to 0.6 times, C_agc doubled as accumulation PMOS
     - agcstep: eight steps, both directions, four phases

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` that the sign-off tool applies to a copy of the project;
its first lines say that it is a deliberate test bug. The fault check passes only when the named item fails on
the copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - guard
     - test or run
   * - F1
     - A slip in the layout script: one unit of the lower capacitor row drawn for the other section, so N1
       carries three units and N2 five, with every rule still met.
     - blocks every macro row (the sections no longer match)
     - LVS of the drawn core against the schematic
     - ``[[fault]]`` cap_unit_swapped of the configuration niaquad_core, which must fail lvs
   * - F2
     - A slip in the section's schematic: the cascode of the z correction's sink-side sense copy on VCP
       instead of VCN, so the sense is lost and the residual DC grows (-1019 nA at tt, section bench on the
       patched schematic).
     - blocks amplitude_mismatch and the detector's balance
     - row servo_residual (section bench, every corner)
     - ``[[fault]]`` servo_sense_cascode of the configuration niaquad, which must fail spec:servo_residual
   * - F3
     - A slip in the section's schematic: the second unit of each n-branch copy into z drawn at W = 32 um in
       place of the 40 um unit, so the gain of two becomes 1.8 and each section is no longer an allpass.
     - blocks every macro row (the frequency and the amplitude move); moves the model's n-to-p gain
     - row gain_two (cccdta bench, every corner); the model bench reads the same gain from the same cells
     - ``[[fault]]`` n_gain_short of the configuration niaquad, which must fail spec:gain_two
   * - F4
     - A slip in the sequencer's RTL: the amp_ok filter ends one sample early, so READY rises after 7
       samples of AMP_OK and falls after 7 samples without it.
     - blocks the READY timing of the sequencer's description
     - row seq_bench (the testbench around the oscillator model at 5, 10 and 20 MHz)
     - ``[[fault]]`` seq_filter_short of the configuration niaquad, which must fail spec:seq_bench
   * - F5
     - A slip in the section's schematic and layout alike: z's quiescent source one unit short, five
       W = 32 um units where the fold sources need six, so z carries Iq more sink than source, beyond the
       correction's range.
     - blocks pin_dc and every macro row
     - row pin_dc_typ (pindc bench at tt, the same figure as pin_dc)
     - ``[[fault]]`` z_source_short of the configuration niaquad, which must fail spec:pin_dc_typ
