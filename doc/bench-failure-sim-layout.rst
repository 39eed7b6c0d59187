Bench failure: make sim stops in a fresh clone
==============================================

Seen in a fresh clone of the tree: ``signoff sim signoff/niaquad.toml pdanalog --corner ff`` stopped with
"extracted of niaquad_core: there is no file build/extracted/niaquad_core.spice", and ``make sim`` would
have stopped the same way.

Cause. Once the core got its layout key in the macro's configuration, every macro bench simulates the
extracted core, but ``make sim``, ``make sweep-tuning`` and ``make bench-NAME`` still built only the
netlists and the sequencer image. CI never showed it, because its sign-off target builds the layout first.

Fix. The three targets depend on ``layout`` as well, which draws the core and extracts it with Magic.
