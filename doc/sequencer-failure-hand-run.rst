Sequencer failure: hand run of a deck hangs
===========================================

ngspice run by hand on ``bench/seqlink.spice`` printed ``$root/build/rtl/niaquad_seq.vvp: Unable to open input file`` and then never finished.

Cause
-----

The image is named through ``$ROOT``, which signoff replaces and ngspice does not. Icarus fails to open the file, ``d_cosim`` sees a model with no ports, and the transient waits on the co-simulator for ever.

Fix
---

None is needed under signoff. A hand run uses copies of the deck and of ``spice/niaquad_seq.spice`` with ``$ROOT`` written out, and is started under ``timeout`` so that a wrong path cannot hold a core.
