Section failure: servo sense copies that do not divide
======================================================

Seen in the section bench at tt (schematic): with the servo closed, the residual DC of the output
difference was 0.3 to 2.5 uA, and at first the servo ran into its rail.

Cause. The servo senses about a sixteenth of each side so that its loop stays near 10 kHz on 10 pF. Small
copies of W = 2 um and series stacks of long units both miss their nominal ratio by 7 to 22%, and the PMOS
and NMOS copies miss it by different amounts. The servo then nulls the difference of two unequal copies,
not the difference of the sides. The z copies also sink 4.7 to 5.6 Iq over the IB1 range against a
balance of 6 Iq, which the first correction range could not absorb.

Fix. Both sense copies are series stacks of whole bank units (nine PMOS, eight NMOS), whose numbers were
chosen from the section bench, and the balance is 5.94 Iq with its cascode gate taken from an Iq replica.
The residual is -122 nA at tt, 32 nA at ss and -96 nA at ff (section, each corner), against 2 uA of peak on
the detector copy. A divider that does not depend on stack ratios is left for a later revision.
