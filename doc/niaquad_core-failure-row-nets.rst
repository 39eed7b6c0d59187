Layout failure: nets of one row on the trunks
=============================================

The first draw of the core for the redesigned cccdta measured 767 x 597 um, 4.57e5 um2, above the
3.69e5 um2 of the core it replaced (``make layout``, box size printed by the script).

Cause. Every net on more than one track took a trunk, and every net took a track of its own in each
channel. The 440 um z-correction resistor of 22 segments and the 110 um replica resistor of five put 50
joints on the trunks, and their row needed 110 tracks. The split of the pin sources and their cascodes
into two rows, which the bank's W = 10 um units made twice as long, added the nets between them.

Fix. A net that serves one row alone joins its tracks by a metal3 jumper at its first gate or upper
resistor end, and nets whose tracks do not overlap share one track height. The trunks fell from 167 to
105, the resistor row from 97 to 38 um in height, and the core to 667 x 510 um, 3.41e5 um2, with DRC
clean in both decks and LVS matching (``signoff run signoff/niaquad_core.toml --only drc,lvs``).
