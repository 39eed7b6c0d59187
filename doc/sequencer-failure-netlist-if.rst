Sequencer failure: conditional netlist picks the wrong sequencer
================================================================

The first way to let the macro take either the co-simulated sequencer or its standard cells was an ngspice ``.if`` on a parameter ``sequencer_cells`` inside the ``niaquad`` subcircuit, 0 by default. Through signoff, pdanalog at tt stopped with ``unknown subckt ... niaquad_seq_cells`` although the parameter was 0, and powerdown at ff stopped on undefined parameters (``rrdl``, ``crdlp1`` and others).

Cause
-----

ngspice evaluates ``.if`` while the deck is being read. With the kit's resistor and capacitor corner file (``res_typical__cap_typical.spice``) included ahead of it, the condition was taken as true whatever the parameter held. In a small deck without that file the same ``.if`` chose correctly, so the failure depends on the kit's files and cannot be trusted.

Fix
---

The blocks and wire loads of the macro moved into ``spice/niaquad_blocks.spice``, which both views include inside their own ``niaquad`` subcircuit: ``spice/niaquad.spice`` adds the co-simulation link and ``spice/niaquad_cells.spice`` the generated cells. Every other bench sees the same elements as before. Only the sequencer instance is now listed after the wire loads. pdanalog at tt then gave 0.1831 uA.
