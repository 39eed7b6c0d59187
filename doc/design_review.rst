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
     - The sequencer gates its clock with a latch-based gate while PD is high.
     - Icarus test of the sequencer checks that no gated edge reaches the registers; pd_current stays open
       until the powerdown bench simulates the synthesised netlist on the standard-cell SPICE models
   * - R5
     - A pair modulated to 0.5 gives HD3 of -33 to -41 dBc, and -25 dBc at the low trim end.
     - costs thd margin
     - Tail 6 uA for a 1 uA swing of each side (modulation 0.33).
     - cccdta bench prints hd3_trim_low_dbc and hd3_trim_high_dbc; thd at every corner
   * - R6
     - Timing counted in clocks breaks at the ends of the clock range.
     - blocks wakeup at the clock ends
     - CLK range 5 to 20 MHz, BIAS 32 clocks, RUN timeout 1024 clocks.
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

Review of the first cut: allpass section
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D3
     - PFET followers shift z and VR into an NMOS pair with PFET diode loads; at ss the pair has 98 mV of
       Vds and THD is -16.4 dBc.
     - blocks thd at ss
     - PFET pair directly on z and VR (z near 0.5 V), degenerated by 8 kohm, folded by NMOS cascodes into
       the copy bank.
     - section bench sat_margin_mv at ss and IB1 = 16 uA; cccdta bench HD3 at both trim ends
   * - D4
     - Single 0.25 um PFET copies follow their drain voltage, so the pin ratio moves with VDD and corner.
     - blocks function at ff
     - One bank of L = 1 um units with a low-voltage cascode on every copy.
     - cccdta bench prints every copy ratio with its real load (copy_ratio)
   * - D5
     - XP and XN from 0.5 um2 devices give about 12% sigma of p-to-n balance a section.
     - blocks phase_mismatch
     - XP and XN from the same bank, one 10 um2 PMOS unit and one 20 um2 NMOS unit each, identical in
       structure; quiescent sources of 64 and 128 um2.
     - section bench phase_1mhz_deg over 20 samples at ss; phase_mismatch
   * - D6
     - A voltage servo beside the pair leaves about 0.9 uA of DC in id, and an uncascoded balance moves
       with VDD.
     - blocks amplitude_mismatch
     - The servo integrates a copy of the output difference; the balance is cascoded from an Iq replica;
       unity gain near 10 kHz.
     - section bench id_dc_na (servo_residual) and servo_phase_deg (servo_phase); planted fault
       servo_sense_cascode, the sink-side sense cascode drawn on VCP, fails servo_residual
   * - D7
     - One triode device with a tuned gate divider is not the two-MOSFET transresistor and is linear at
       tt only.
     - blocks thd at ss and ff
     - Two triode devices whose gates sit one replica Vgs above VR and above z.
     - transres bench rk_kohm, hd2_dbc and hd3_dbc at each corner
   * - D9
     - Ideal bias sources and fixed output voltages hide the copy ratios and the detector's node.
     - hides D4
     - Section, cccdta and transres benches take their bias from the bias tree on host PMOS sources; XP and
       XN feed a second section, DP and DM the peak detector, the pins 200 ohm and 2 pF at 0.9 V.
     - section, cccdta and transres benches
   * - D10
     - Schematics were grids of labels with no wire.
     - readability
     - cccdta and transres redrawn with wired columns from VDD to VSS, wired mirror gates and labels only
       for ports, the cascode gates and the servo node.
     - make netlist, compared device by device with the design list

Planted faults
--------------

Each fault is a patch under ``tests/faults`` that the sign-off run applies to a copy of the project. The
named item must fail on the copy and pass on the project.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - patch
     - slip
     - item that fails
   * - cap_unit_swapped
     - One unit of C1 in the lower row of the common-centroid array is drawn as a unit of C2, so N1 carries
       three units and N2 five.
     - niaquad_core lvs
