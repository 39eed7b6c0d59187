Sequencer bench failure: repeated time points in the waveform
=============================================================

The first 10 MHz run of the sequencer bench wrote a waveform that the checker refused with ``time does not increase at 0.000136722 s``.

Cause
-----

ngspice places breakpoints at every corner of the clock, PD and IB2 sources and at every event of the co-simulated sequencer, and near them it takes steps of well under a picosecond. ``wrdata`` prints eight digits after the point by default, so at 137 µs two points 0.1 ps apart were printed with the same time. The checker needs strictly rising time to interpolate the crossings.

Fix
---

The bench's start-up file sets ``numdgt=12``, which resolves 0.1 fs at 500 µs. The checker still fails on a repeated time, so a waveform written too coarsely cannot pass.
