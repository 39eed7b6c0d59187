Layout failure: the snake resistor's ends have no metal
=======================================================

The first layout of the redrawn cells failed LVS: both ends of each 160 um degeneration resistor (Rrd) were
open, and its net in the schematic was split in two in the layout.

Cause. The kit's generator draws a snaked high-resistance poly resistor (``nx`` above 1 with ``snake``)
with local-interconnect contacts at its ends but, unlike the straight one, with no metal1 over them. The
script's metal1 stubs ended on local interconnect with no contact.

Fix. Rrd is drawn as eight straight 20 um segments in series, each with the generator's metal1 ends, and
wired by the same stubs and tracks as the transistors. LVS merges the series segments into one 160 um
resistor and matches (``signoff run signoff/niaquad_core.toml --only lvs,pex``).
