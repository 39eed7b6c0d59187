Sequencer bench failure: a state code read as a number
======================================================

In the first run of the checker on a co-simulated waveform, every edge of RUN was reported as ``unexpected RUN to RUN``, 162 failures in one run.

Cause
-----

The checker names each state by its output code ({ready, run, bias_en}, for example 011 for RUN). The state expected after an edge of RUN was chosen with a Tcl ``expr`` conditional, which returns a number, so the code 011 came back as 11 and never matched the observed code.

Fix
---

The choice is made with ``if``, and the codes stay strings. The checker's tests now include the complete sequence with its 28 passed checks, so a checker that fails every edge cannot pass them.
