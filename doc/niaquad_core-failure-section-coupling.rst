Layout failure: coupling between the two sections' tracks
=========================================================

With the first redesign of the section cells (folded PMOS transconductor, cascoded copy bank), the
extracted core gave 2.28 degrees of phase error at ss without mismatch,
against 0.075 degrees for its schematic (core bench, ss, no mismatch).

Cause. The units of the two sections alternate along each row, and the script gave each channel its tracks
in the order the nets were met, so every net of section 1 ran beside the same net of section 2, and their
trunks stood side by side. Magic found 5.5 pF between the two sections' nets, 118 fF of it between z1 and
z2. The sections run in quadrature, so this coupling moves their phases apart. With every capacitance
between the sections removed from the extracted netlist, the bench read 0.08 degrees.

Fix. In each channel the nets of one section lie together, the shared rails in the middle and the other
section's nets beyond, with the sides swapped from row to row. A VSS shield runs between neighbouring
trunks, and the unit pairs alternate AB and BA along each row. The capacitance between the sections fell
to 0.3 pF (3 fF between z1 and z2), and the error to 0.74 degrees (core bench, ss, no mismatch, extracted).
With the later cells (copy-bank sinks at L = 4 um, switched servo sense) the same layout gives
0.24 degrees, against 0.18 degrees for their schematic (core bench, ss, no mismatch).
