Sequencer failure: power-down held from time zero reached no reset
==================================================================

In the first co-simulation, PD was high from time zero, yet every flop of the sequencer stayed unknown until the first clock after release. The release then came one clock early, because the unknown reset let the state register load OFF on the first edge.

Cause
-----

The asynchronous resets are edge-triggered processes (``posedge pd``). The Icarus shim of ``d_cosim`` writes the first input values at the start of simulation, before any process waits on its event, so the rise of pd at time zero was never seen. ``d_cosim`` starts its outputs at 0 and reports only changes, so the deck still read 0 on every output and the fault was found only by tracing the flops.

Fix
---

The co-simulation image has its own top, ``niaquad_seq_cosim``, which holds the sequencer's pd low for the first picosecond, so pd reaches the reset as an edge. The RTL itself is unchanged, because silicon resets on the level. After the fix bias_en rises on the third clock edge after release, as in the Icarus testbench, and ``bench/seqlink.spice`` gives t_bias_us = 0.221.

The Icarus testbench starts pd unknown and raises it after 1 ns, which is the same case as a power-down present from power-up.
