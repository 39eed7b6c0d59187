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
W = 40 um loop and z-mirror devices are two units each. Each output pin is push-pull, with five 20 um PMOS
units of one bank side and five 20 um NMOS units of the other side's sink. The units of section 1 and
section 2 alternate along every row in pairs, AB then BA, and each transistor row ends in a dummy unit at
both sides, with all terminals on its rail.

The pin units are spread among the diodes that they copy. In the PMOS row the two bank diodes and the two
copies into the NMOS bank sit symmetrically about the middle of their group, and the five units of each
side's pin source lie in turn with the other side's on both sides of them. Every pin source of either
section then has its centroid within a third of a unit of the group's middle. The NMOS pin sinks lie the
same way about the two NMOS bank diodes and the detector and next-section sinks, and in both rows the
cascodes form a group of the same order beside the mirror units. The dummy gate loads that even
out the two bank diodes (ten 10 um PMOS units on side 2, nine 10 um NMOS units on side 1) sit in the servo
rows beside the servo sense stacks whose gates they stand for. The transconductor pair and the grounded-gate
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
   * - po
     - pin sources, the bank diodes, the copies into the NMOS bank, and their cascodes
   * - pk
     - copy bank for the next section, the detector and the servo
   * - ps
     - servo source stack, side 2's dummy gate load, hold switches
   * - lp
     - p and n translinear loops with their fold diodes
   * - zm
     - z mirrors, the gain of one and the gain of two
   * - nk
     - folds, tail sinks and the servo's fast-mode sink
   * - no
     - pin sinks, the NMOS bank diodes, the detector and next-section sinks, and their cascodes
   * - ns
     - servo sink stack, side 1's dummy gate load, hold switches, z correction, cascode bias
   * - nr
     - transresistor and its reference
   * - rr
     - tail degeneration and z-correction resistors

The device table and the row table are the first tables of the script and keep the schematic's device and
net names, so a change of the section cells is a change of those lines. In the row table a braced group
places the units of its devices among each other. Each device's units are spread evenly over the group,
and units of several devices that fall at the same place follow the group's order in its first half and
the reverse order in its second half.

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

The layout has no error in the kit's KLayout deck or in Magic's full rules, LVS matches the netlist with
272 devices and 24 ports, and the planted fault fails LVS (``signoff run signoff/niaquad_core.toml``, which
also gave the 20 samples below). Its area is 3.69e5 um2, well above the plan's 300 x 250 um for the whole
macro, because the units sit in their own guard rings and the channels and trunks take about half of the
device area.

The core bench (``bench/core.spice``) drives P1 and N1 with a test current in opposition, feeds X2P and
X2N into section 1 of a second core, and reads each section's phase shift from the output pins where the
two shifts add to 180 degrees. IB1 is 9.5 uA, which puts the extracted core at 0.99 MHz at ss. The
figures below are for the section cells with push-pull pins; the attempts record holds those of the
earlier cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - netlist
     - f (MHz)
     - phase error (deg)
   * - core, ss, no mismatch
     - extracted
     - 0.991
     - 0.012
   * - core, ss, no mismatch
     - schematic
     - 1.169
     - 0.34
   * - core, ss, 20 samples
     - extracted
     - 0.88 to 1.07
     - 0.047 to 2.78
   * - core, ss, 20 samples
     - schematic
     - 1.04 to 1.26
     - 0.020 to 3.55

The extracted core meets the specification's 3 degrees on all 20 samples. The schematic misses it on one
sample (3.55 degrees, sample 15). Every unit of the extracted core draws its own mismatch, so its samples
are other draws than the schematic's. The extracted samples average 1.0 degrees and the schematic's 1.3,
against 0.012 and 0.34 degrees without mismatch, so the margin of the row is thin and is set by the
section cells' mismatch rather than by the layout.

The extracted core runs 15% lower in frequency at ss. Magic gives N1 and N2 1.23 and 1.31 pF of wiring,
most of it the metal4 top plates over the metal3 bottom plate, and the z nodes 0.42 and 0.41 pF (extracted
netlist of the whole configuration run). The two sections' nets share 0.54 pF. Of this, 94 fF lies between
N1 and N2 in the capacitor array and 62 fF between N2 and section 1's fold diode of the n loop, and z1 and
z2 share 3 fF.

With the wide-swing host sources of the benches (see the bench note on the host sources), the whole run of the
configuration niaquad_core gave 0.094 to 2.60 degrees over the 20 samples at ss on the extracted core
(mean 0.83, standard deviation 0.68 degrees of the 20 magnitudes; IB1 = 9.5 uA), DRC 0 in both decks and an
LVS match of 272 devices and 24 ports.

The core in the macro
---------------------

Every row of the macro's configuration simulates the core from its layout. The sign-off tool's own
extraction of the core keeps every drawn unit as its own device (490 transistors for the 270 of the
schematic after merging) and every coupling capacitance (4,616, 22.5 pF in all), and a 10 us transient
of the macro at ss took 2.5 times the schematic's time. The macro's configuration therefore names the
project's extraction (``layout/extract.tcl``, built by ``make layout``): the same capacitance-only
extraction in Magic, with parallel devices of one size merged into one instance of multiplier m and
coupling capacitances under 1 fF left out (733 capacitances, 21.6 pF). The same transient then took 1.4
times the schematic's time. The sign-off tool matches this netlist against the schematic before it uses
it. The core's own configuration keeps the tool's full extraction for its yield row.
