Section failure: output DC under mismatch in the macro
=====================================================

Seen in the quadrature bench at tt with 20 mismatch samples (extracted core, IB1 = 9.4 uA, 90 us): 5 of the
20 samples gave no figure. The outputs carry DC of up to 11.4 uA against their 10 uA peak, with OUT0 and
OUT180 offset in opposite directions, and OUT90 and OUT270 likewise. Sample 2 settles at 0.7 times the
target amplitude around DC of -7.4 and +7.5 uA on OUT0 and OUT180, so i0 - i180 never crosses zero and only
3 whole cycles are counted. In sample 1 the oscillation decays through the record. The nominal run has
-0.08, -2.63, 0.05 and 2.60 uA.

Cause, as far as it was traced. Both servo nodes sit near VSS in the macro, at 0.11 and 0.09 V in the
nominal tt run and at 0.06 and 0.07 V in sample 2 (30 to 40 us, debug transients of the same decks), where
the section bench puts them at 0.96 V. The servo's correction device is then off, and the output DC is
whatever the balance of the z node leaves. The section bench drives P and N from ideal sources, while in the
macro they take the previous section's XP and XN copies, whose own DC offsets enter the z copies.

Tried, not kept. The balance device Mpz widened by 4.2, 6.3 and 9.5% in copies of the extracted netlist
(debug transients, tt, nominal and sample 2, 40 us). At 9.5% both servo nodes came into range (0.79 and
1.23 V nominal), but the output DC grew to 8.7 and 3.3 uA nominal and 9.7 and 7.6 uA in sample 2, with
the amplitude down to about half. The servo nulls two stacked sense copies whose ratio was set in the
section bench, and with the macro's bias and the slow servo (its sense copies are a ninetieth and an
eightieth of the pin copies) it is not settled, or not nulling the pins' DC, within the record.

Open. A servo that senses the pins' own copies through a divider that does not depend on stack ratios, and
a section bench driven by the previous section's copies, so that this case is seen at the block.
