Sequencer failure: Icarus reports known outputs as unknown
==========================================================

The first run of the sequencer testbench failed on almost every clock with an unknown output, although the printed outputs were 000 or 011.

Cause
-----

In Icarus Verilog 13.0, ``$isunknown`` of a concatenation such as ``{bias_en, run, ready}`` returns 1 even when every bit is known. Of a single vector it is correct.

Fix
---

The testbench tests the reduction XOR of the outputs against ``1'bx`` instead. A planted unknown (the reset of the synchroniser removed) is still caught within the first clock period.
