Vectors lost at linearize
=========================

A deck that built ``i0`` with ``let`` in the transient plot but passed only the
node voltages to ``linearize`` stopped at ``wrdata`` with
``Error: no such vector i0`` and wrote no file.
``linearize`` makes a new plot and makes it current, and that plot holds only
the time scale and the vectors given to it.

The fix is to build every vector to be written with ``let`` in the transient
plot first, then pass exactly those names to ``linearize``, and then call
``wrdata`` with the same names. The recipe in the measurements reference does
this, and ``tests/cases/ngspice_quad.cir`` is a working example run with
ngspice 45.
