Drawn core
==========

The core (``niaquad_core``) holds both allpass sections and their capacitors as one drawn block. Its
netlist, ``spice/niaquad_core.spice``, instantiates each section's ``cccdta`` and ``transres`` and the
eight 5 pF units of C1 and C2. The layout is drawn by one Magic script, ``layout/niaquad_core.tcl``, which
``make layout`` runs into ``build/gds/niaquad_core.gds``. The picture ``doc/plots/niaquad_core.png`` comes
from ``make layout-plot``.

Devices
-------

Every transistor is drawn by the kit's generator as unit devices of at most 12 um width, each in its own
guard ring: a substrate tap ring around each NMOS, and an n-well with its tap ring around each PMOS. The
W = 40 um loop, z-mirror and output devices are four units each. The units of section 1 and section 2
alternate along every row, and each row ends in a dummy unit at both sides, with all terminals on its
rail. The grounded-gate fold devices and the level-shift followers sit in their own wells, tied to their
sources as in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - row
     - devices, both sections interleaved
   * - tc
     - own-well PMOS (fold common-gates, level shifts), transresistor bias sources and gate resistors
   * - pc
     - transconductor loads, output copies, DC-free copy sources, servo loads
   * - pm
     - quiescent mirror sources, z balance and IB2 sources
   * - lp, ln
     - p and n translinear loops with their fold diodes
   * - zm
     - z mirrors, the gain of one and the gain of two
   * - gp
     - tails, transconductor pairs, copy sinks
   * - sv
     - z servo, transresistor reference and triode device

The device table and the row table are the first two tables of the script, so a change of the section
cells is a change of those lines.

Wiring
------

Each row has one metal2 track per gate net above it and one per drain, source or bulk net below it. Every
terminal reaches its track by a metal1 stub. A net that lies on more than one track, or on a capacitor,
runs on a vertical metal3 trunk to the right of the rows, and the capacitors reach their trunks on metal4.
The ports are labelled on their trunk, or on their track where they have none.

Capacitors
----------

C1 (A) and C2 (B) are eight 50 x 50 um units in an ABBA row over a BAAB row, on one bottom plate at VSS.
C1's units join on a metal4 bus above the array and C2's on one below it, through the gaps between the
columns. The two 5 pF servo capacitors and the two 10 x 10 um transresistor coupling capacitors form a
row below. The units are painted by the script, because the kit's MIM generator stops at 30 um.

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

The layout has no error in the kit's KLayout deck or in Magic's full rules, and LVS matches the netlist
(``signoff run signoff/niaquad_core.toml``). Its area is 1.18e5 um2.

The core bench (``bench/core.spice``) drives P1 and N1 with a test current in opposition, feeds X2P and
X2N into section 1 of a second core, and reads each section's phase shift from the output pins where the
two shifts add to 180 degrees.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - netlist
     - f (MHz)
     - phase error (deg)
   * - core, tt, no mismatch
     - extracted
     - 0.913
     - 0.093
   * - core, ss, no mismatch
     - extracted
     - 0.847
     - 0.009
   * - core, ss, no mismatch
     - schematic
     - 0.985
     - 0.21
   * - core, ss, 20 samples
     - extracted
     - 0.70 to 0.98
     - 0.03 to 11.2
   * - core, ss, 20 samples
     - schematic
     - 0.86 to 1.16
     - 0.06 to 8.7

The extracted core runs 14% lower in frequency at ss. Magic gives N1 and N2 1.1 pF each of wiring to VSS,
most of it the metal4 top plates over the metal3 bottom plate, and each z node 0.29 pF, of which 0.06 pF
couples z1 to z2 along the shared tracks (extracted netlist of the core bench, ss).
