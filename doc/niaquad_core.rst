Drawn core
==========

The core (``niaquad_core``) holds both allpass sections and their capacitors as one drawn block. Its
netlist, ``spice/niaquad_core.spice``, instantiates each section's ``cccdta`` and ``transres`` and the
eight 5 pF units of C1 and C2. The layout is drawn by one Magic script, ``layout/niaquad_core.tcl``, which
``make layout`` runs into ``build/gds/niaquad_core.gds``. The picture ``doc/plots/niaquad_core.png`` comes
from ``make layout-plot``.

Devices
-------

Every transistor is drawn by the kit's generator as unit devices of at most 20 um width, each in its own
guard ring: a substrate tap ring around each NMOS, and an n-well with its tap ring around each PMOS. The
W = 40 um loop and z-mirror devices are two units each, and the 200 um output copies ten. The units of
section 1 and section 2 alternate along every row in pairs, AB then BA, and each transistor row ends in a
dummy unit at both sides, with all terminals on its rail. The transconductor pair and the grounded-gate
fold devices sit in their own wells, tied to their sources as in the schematic. The poly resistors are the
generator's straight high-resistance resistors in tap rings; the 160 um one is eight 20 um segments in
series.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - row
     - devices, both sections interleaved
   * - pb
     - bias mirrors of IB1, IB2 and the transresistor
   * - pz
     - z source and its cascode
   * - pt
     - tail sources, transconductor pair, fold common-gates
   * - po, oc
     - output copies and their cascodes
   * - pk
     - copy bank for the next section, the detector and the servo
   * - ps
     - servo source stack and hold switches
   * - lp
     - p and n translinear loops with their fold diodes
   * - zm
     - z mirrors, the gain of one and the gain of two
   * - nk
     - folds, tail sinks and the sinks of the copy bank
   * - ns
     - servo sink stack, hold switches, z correction, cascode bias
   * - nr
     - transresistor and its reference
   * - rr
     - tail degeneration and z-correction resistors

The device table and the row table are the first tables of the script and keep the schematic's device and
net names, so a change of the section cells is a change of those lines.

Wiring
------

Each row has one metal2 track per gate net above it and one per drain, source or bulk net below it. Every
terminal reaches its track by a metal1 stub. In each channel the nets of one section lie together, the
shared rails in the middle and the other section's nets beyond, and the sides swap from row to row, so
that no net runs beside its counterpart in the other section. A net that lies on more than one track, or
on a capacitor, runs on a vertical metal3 trunk to the right of the rows, with a VSS shield between
neighbouring trunks, and the capacitors reach their trunks on metal4. The ports are labelled on their
trunk, or on their track where they have none.

Capacitors
----------

C1 (A) and C2 (B) are eight 50 x 50 um units in an ABBA row over a BAAB row, on one bottom plate at VSS.
C1's units join on a metal4 bus above the array and C2's on one below it, through the gaps between the
columns. The four 5 pF servo units form a row below, section 1's at the ends and section 2's inside. The
units are painted by the script, because the kit's MIM generator stops at 30 um.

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
   * - HOLD
     - servo fast mode

The loop closes through the ports, so the core bench can open it at X2P and X2N without changing the core.

Checks and figures
------------------

The layout has no error in the kit's KLayout deck or in Magic's full rules, LVS matches the netlist, and the
planted fault fails LVS (``signoff run signoff/niaquad_core.toml``). Its area is 3.69e5 um2, well above the
plan's 300 x 250 um for the whole macro: the units sit in their own guard rings, and the channels and
trunks take about half of the device area.

The core bench (``bench/core.spice``) drives P1 and N1 with a test current in opposition, feeds X2P and
X2N into section 1 of a second core, and reads each section's phase shift from the output pins where the
two shifts add to 180 degrees. IB1 is 8 uA. The figures below are for the section cells now in the
project; the attempts record holds those of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - netlist
     - f (MHz)
     - phase error (deg)
   * - core, ss, no mismatch
     - extracted
     - 0.953
     - 0.24
   * - core, ss, no mismatch
     - schematic
     - 1.11
     - 0.18
   * - core, ss, 20 samples
     - extracted
     - 0.84 to 1.05
     - 0.13 to 2.50
   * - core, ss, 20 samples
     - schematic
     - 0.99 to 1.23
     - 0.25 to 3.11

The schematic row is from the cells' previous revision, whose HOLD inverter was shorter; that revision
gave 0.35 to 3.30 degrees on the extracted core.

The extracted core runs about 15% lower in frequency at ss. Magic gives N1 and N2 1.24 and 1.30 pF of
wiring, most of it the metal4 top plates over the metal3 bottom plate, and each z node about 0.43 pF
(extracted netlist of the core bench, ss). The two sections' nets share 0.31 pF, 3 fF of it between z1
and z2.
