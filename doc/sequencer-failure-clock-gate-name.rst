Sequencer failure: clock gate not mapped in synthesis
=====================================================

The first synthesis of the flow gave a ``dlxtn`` latch and an ``and2`` where the integrated clock gate ``sky130_fd_sc_hd__dlclkp_1`` was expected. The canonicalisation script ``flow/clock_gate.tcl`` had printed ``Selection "niaquad_seq_clock_gate" did not match any module``.

Cause
-----

The slang frontend keeps the hierarchy but names each instance's module after its place in the design, so the gate became ``niaquad_seq_clock_gate$niaquad_seq.clock_gate``. The script deleted the module by its plain name, found nothing, and the behavioural latch was flattened into the design.

Fix
---

The script selects every module whose name begins with ``niaquad_seq_clock_gate``, retypes its instances to ``niaquad_seq_clock_gate`` with ``chtype``, deletes the behavioural modules and reads the mapping in ``flow/niaquad_seq_clock_gate.v``. It stops with an error when no such module is found. The netlist now holds one ``dlclkp_1`` whose GCLK clocks all 20 flops.
