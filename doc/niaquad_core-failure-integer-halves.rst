Layout failure: integer halves in the placement script
======================================================

The first build of the drawn core gave 1057 errors in Magic's full rule deck, most of them subcell
overlaps and N-well spacing in the rows of L = 1 µm devices.

Cause. Tcl's ``expr`` divides two integers as integers, so ``$l / 2`` was 0 for L = 1 µm and 1 for
L = 2 µm. The units of those lengths were placed as if their gate had no length, and their terminal stubs
missed the generator's source and drain strips.

Fix. Every half in the script divides by 2.0. The rebuilt core has no error in Magic's full rules and
passes the kit's KLayout deck and LVS (``signoff run signoff/niaquad_core.toml --only drc,lvs,pex``).
