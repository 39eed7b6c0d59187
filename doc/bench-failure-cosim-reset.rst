Bench failure: a second transient in one ngspice run loses the sequencer
========================================================================

Seen while building the spectrum bench: the plan's search (two short runs, then one long run in one deck)
gave a second run in which the co-simulated sequencer had no inputs or outputs ("mismatched XSPICE/
co-simulator input counts: 3/0") and never left OFF.

Cause. ngspice's d_cosim starts the Icarus process once per run and does not start it again after
``reset``.

Fix. The spectrum and tuning benches are command benches (``bench/macro.tcl``): each transient is its own
ngspice run on the same header, netlist and mismatch seed, and the script carries the IB1 search between
them.
