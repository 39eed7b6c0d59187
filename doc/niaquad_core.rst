Drawn core
==========

The core (``niaquad_core``) holds both allpass sections and their capacitors as one drawn block. Its
netlist, ``spice/niaquad_core.spice``, instantiates each section's ``cccdta`` and ``transres`` and the
eight 5 pF units of C1 and C2. Each section's ``cccdta`` brings its own five 5 pF integrator units on S. The
layout is drawn by one Magic script, ``layout/niaquad_core.tcl``, which ``make layout`` runs into
``build/gds/niaquad_core.gds``. The picture ``doc/plots/niaquad_core.png`` comes from ``make layout-plot``.

Devices
-------

Every transistor is drawn by the kit's generator as unit devices, each in its own guard ring: a substrate
tap ring around each NMOS, and an n-well with its tap ring around each PMOS. The z source is six units of
32 um, the width of the bias diode MPR. The copy bank is built from one unit of W = 10 um. The bank diodes,
the copies into the NMOS bank, the detector copies and the sense copy are one or two such units, and each
output pin is ten units of one bank side's PMOS and ten of the other side's NMOS sink. The W = 40 um loop
and z-mirror devices are two 20 um units, and the standing sinks of the fold nodes are one unit of that
size in the loop row, where the p loop's bottom diode gives their gate. The units of section 1 and section 2 alternate along
every row in pairs, AB then BA, and each transistor row ends in a dummy unit at both sides, with all
terminals on its rail. The core has 512 transistor units, 56 resistor segments and 18 capacitor units.

The pin units are spread among the diodes that they copy. In the PMOS source row the two bank diodes and
the two copies into the NMOS bank sit symmetrically about the middle of their group, with the ten units of
each side's pin source spread over the group on both sides of them, so that every device of the group has
its centroid at the group's middle. The cascodes form a row of the same order above them. The NMOS pin
sinks lie the same way about the two NMOS bank diodes and the detector and next-section sinks. The
transconductor pair, the grounded-gate fold devices and the z cascode MPZC sit in their own wells, tied to
their sources as in the schematic. The poly resistors are the generator's straight high-resistance
resistors in tap rings. The 440 um z-correction resistor is 22 segments of 20 um and the 110 um replica
resistor five of 22 um, in series.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - row
     - devices, both sections interleaved
   * - pb
     - bias mirrors of IB1, IB2 and the transresistor, and the preset replica's source
   * - pz
     - z source and its cascode
   * - pt
     - tail sources, transconductor pair, fold common-gates
   * - pc
     - cascodes of the bank diodes, the copies into the NMOS bank and the pin sources
   * - po
     - bank diodes, copies into the NMOS bank and pin sources
   * - pk
     - copy bank for the next section and the detector, sense copy, preset switch and RUN inverter
   * - lp
     - p and n translinear loops with their fold diodes, and the standing sinks of the fold nodes
   * - zm
     - z mirrors, the gain of one and the gain of two
   * - nk
     - folds, tail sinks and the sense copy's sink
   * - nc
     - cascodes of the NMOS bank and the pin sinks
   * - no
     - NMOS bank diodes, detector and next-section sinks, pin sinks
   * - nx
     - z correction, preset replica diode, preset switch and inverter, cascode bias
   * - nr
     - transresistor and its reference
   * - rr
     - tail degeneration, z-correction and replica resistors

The device table and the row table are the first tables of the script and keep the schematic's device and
net names, so a change of the section cells is a change of those lines. The schematic names two devices
rs, the replica source and the pair's degeneration resistor, so the resistor is rg in the table. In the
row table a braced group places the units of its devices among each other. Each device's units are spread
evenly over the group, and units of several devices that fall at the same place follow the group's order
in its first half and the reverse order in its second half.

Wiring
------

Each row has its gate nets on metal2 tracks above it and its drain, source and bulk nets on tracks below
it. Every terminal reaches its track by a metal1 stub. In each channel the nets of one section lie
together, the shared rails in the middle and the other section's nets beyond, and the sides swap from row
to row. A net that serves more than one row, or a capacitor, runs on a vertical metal3 trunk to the right of
the rows. A net that serves one row alone ends in that row: where it has both a gate and a drain or source
there, a short metal3 jumper at its first gate joins its two tracks, and nets whose tracks do not overlap
share one track height. This keeps the series resistors' joints and the diodes' own nets out of the
trunks, which leaves 105 trunks.

The trunks stand in mirror order: section 1's nets, then the shared nets, then section 2's nets in the
reverse order, with a VSS shield between neighbours. No trunk then runs beside a net of the other section,
and each net has the same neighbours in both sections. The capacitors reach their trunks on metal4. The
ports are labelled on their trunk, or on their track where they have none.

Capacitors
----------

C1 (A) and C2 (B) are eight 50 x 50 um units in an ABBA row over a BAAB row, on one bottom plate at VSS.
C1's units join on a metal4 bus above the array and C2's on one below it, through the gaps between the
columns. The ten integrator units of S form three rows below, on a second VSS plate: section 1's units in
the outer columns and section 2's in the inner ones for two rows, then one unit of each. Each unit joins
its section's metal4 bus in the column gap toward the middle. The units are painted by the script, because
the kit's MIM generator stops at 30 um.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - port
     - use
   * - VDD, VSS
     - supply
   * - OUT0, OUT180, OUT90, OUT270
     - output pins of section 1 and section 2
   * - D0, D180, D90, D270
     - detector copies
   * - P1, N1
     - section 1's inputs; N1 carries C1
   * - N2
     - section 2's n input, carries C2
   * - X2P, X2N
     - section 2's copies for section 1, joined to N1 and P1 at the macro level
   * - IBP1, IBQ1, IBR1, ITL1
     - section 1's bias inputs and tail
   * - IBP2, IBQ2, IBR2, ITL2
     - section 2's bias inputs and tail
   * - RUN
     - ends the preset of both z corrections
   * - S1, S2
     - integrator nodes of the z corrections of section 1 and section 2

The loop closes through the ports, so the core bench can open it at X2P and X2N without changing the core.

Checks and figures
------------------

The whole run of the core's configuration (``signoff run signoff/niaquad_core.toml``, 4 min 36 s) gave no
error in the kit's KLayout deck or in Magic's full rules, an LVS match of 234 devices and 26 ports, and
the planted fault (one C1 unit of the array drawn as C2) caught by LVS. The core measures 667 x 510 um,
3.41e5 um2, against 3.69e5 um2 for the core of the previous cells. That is still well above the plan's
300 x 250 um for the whole macro, because the units sit in their own guard rings and every net between rows
runs in the channels and the trunk bank.

The core bench (``bench/core.spice``) drives P1 and N1 with a test current in opposition, feeds X2P and
X2N into section 1 of a second core, and reads each section's phase shift from the output pins where the
two shifts add to 180 degrees. IB1 is 9.5 uA, the value set for the previous cells, at which the new cells
run at 1.16 MHz extracted and 1.38 MHz on the schematic at ss.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - netlist
     - f (MHz)
     - phase error (deg)
   * - core, ss, no mismatch
     - extracted
     - 1.160
     - 0.40
   * - core, ss, no mismatch
     - schematic
     - 1.377
     - 0.13
   * - core, ss, 20 samples
     - extracted
     - 1.12 to 1.18
     - 0.072 to 2.10

The 20 samples of the whole run lie within the specification's 3 degrees, with a mean of 0.82 degrees
and a standard deviation of 0.73 degrees of the 20 magnitudes, the worst in sample 8. The schematic's
20 samples were not run with these cells. Without mismatch the extracted core gives 0.40 degrees against
0.13 for the schematic, with section 1's shift the larger. Magic gives N1 and N2 1.21 and 1.28 pF of wiring,
most of it the metal4 top plates over the metal3 bottom plate, and z1 and z2 0.37 and 0.46 pF, section 2's
tracks being the longer ones to its trunks (extracted netlist of the whole run). The nets of the two
sections share about 0.5 pF, 81 fF of it between N1 and N2 in the capacitor array and 50 fF between N2 and
section 1's fold diode of the n loop.

The core in the macro
---------------------

Every row of the macro's configuration simulates the core from its layout. The sign-off tool's own
extraction of the core keeps every drawn unit as its own device (586 devices for the 234 of the schematic
after merging) and every coupling capacitance (4,250, 23.1 pF in all). The macro's configuration therefore
names the project's extraction (``layout/extract.tcl``, built by ``make layout``): the same
capacitance-only extraction in Magic, with parallel devices of one size merged into one instance of
multiplier m and coupling capacitances under 1 fF left out (696 capacitances, 22.3 pF). Its ports stand in
the order of ``spice/niaquad_core.spice``. The sign-off tool matches this netlist against the schematic
before it uses it. The core's own configuration keeps the tool's full extraction for its yield row.
