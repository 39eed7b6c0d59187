Oscillator measurements
=======================

The figures of the macro benches (spectrum, quadrature, wakeup, agcstep and pindc) are
computed by ``tools/oscmeas.tcl`` from the waveforms that each deck writes. The
script runs as a post script after the deck, in the project root, and prints
every figure as ``name = number``. It can also be loaded with ``source`` and its
procedures called from another Tcl script.

Waveform file
-------------

A deck writes its waveforms on a fixed time step with ``wrdata``. The output
currents are taken through the load sources, so that a positive value flows
out of the macro into the load::

    vload0 out0 0 0.9
    ...
    .control
    tran 2n 100u 0 2n
    let i0 = i(vload0)
    let i90 = i(vload90)
    let i180 = i(vload180)
    let i270 = i(vload270)
    let idd = -i(vdd)
    linearize i0 i90 i180 i270 idd
    set wr_singlescale
    set wr_vecnames
    wrdata spectrum.txt i0 i90 i180 i270 idd
    .endc

Every vector must be made with ``let`` before ``linearize``, because
``linearize`` builds a new plot that holds only the vectors it is given. The
new time scale uses the step of the ``tran`` line. ngspice 45 writes one header
line of names starting with ``time`` and then one row of numbers per step.

=========  ======  ========================================================
Vector     Unit    Contents
=========  ======  ========================================================
time       s       time, strictly increasing
i0..i270   A       output currents, 30 uA bias plus about 10 uA peak
idd        A       supply current, positive, optional
pd         V       power-down pin, wakeup only, optional with ``--release``
s1, s2     V       correction nodes, pindc with ``--nodes`` only
=========  ======  ========================================================

Columns are found by name and may come in any order. Lines starting with
``#`` are allowed ahead of the header. A relative file name is taken from the
run folder in ``SIGNOFF_DIR`` when that variable is set.

Commands
--------

::

    tclsh tools/oscmeas.tcl spectrum FILE [--cycles N]
    tclsh tools/oscmeas.tcl quadrature FILE [--cycles N]
    tclsh tools/oscmeas.tcl pindc FILE [--cycles N] [--nodes A,B]
    tclsh tools/oscmeas.tcl wakeup FILE [--release T] [--cycles N]
    tclsh tools/oscmeas.tcl overshoot FILE --step T[,T...] [--cycles N]

========================  ==========  ==========================================
Figure                    Command     Meaning
========================  ==========  ==========================================
freq_mhz                  spectrum    oscillation frequency, MHz
amplitude_error_pct       spectrum    worst amplitude error from 10 uA peak, %
thd_dbc                   spectrum    worst THD of the four outputs, dBc
phase_error_deg           spectrum    worst quadrature error, degrees
idd_ma                    spectrum    mean supply current, mA (with idd only)
amp0_ua .. amp270_ua      spectrum    fundamental peak amplitude per output, uA
thd0_dbc .. thd270_dbc    spectrum    THD per output, dBc
settling_pct              quadrature  worst amplitude change over N cycles, %
dc0_ua .. dc270_ua        pindc       mean current out of each output pin, uA
pin_dc_ua                 pindc       the pin DC of largest magnitude, signed, uA
A_v, B_v                  pindc       mean of each node given with ``--nodes``, V
t_wake_us                 wakeup      release to settled amplitude, us
overshoot_pct             overshoot   envelope overshoot after a step, %
amp_initial_ua            overshoot   mean amplitude before the step, uA
amp_final_ua              overshoot   mean amplitude at the end, uA
overshoot_K_pct           overshoot   with several steps: step K's overshoot, %
amp_initial_K_ua          overshoot   with several steps: level before step K, uA
amp_final_K_ua            overshoot   with several steps: level after step K, uA
========================  ==========  ==========================================

``N`` defaults to 20 and times ``T`` are in seconds. The command exits with
status 1 and a message on standard error, and prints no figure, whenever a
figure cannot be computed.

Figures
-------

Measurement window
    The rising zero crossings of ``i0 - i180`` are found with linear
    interpolation between samples. A crossing counts only after the difference
    has been below 5% of its largest magnitude in the record, so that a ripple
    near zero is not taken for a cycle. The window is the last N whole cycles
    that end at the last crossing, and ``freq_mhz`` is N divided by its length.
    The window must hold at least 20 samples per cycle.

Amplitude
    Each output is projected onto the cosine and sine of the measured frequency
    over the window by the trapezoidal rule, with the window mean removed. The
    fundamental's peak amplitude is printed as ``amp0_ua`` and so on, and
    ``amplitude_error_pct`` is the largest of ``|A / 10 uA - 1| * 100`` over the
    four outputs.

Harmonic distortion
    Harmonics 2 to 9 are projected in the same way. For each output
    ``thd = 10 log10(sum of A_k^2 / A_1^2)`` in dBc, and ``thd_dbc`` is the
    highest of the four. A record with no harmonic content is reported as
    -200 dBc.

Phase error
    Each output's fundamental phase is taken from the same projection. OUT90
    must lag OUT0 by 90 degrees, OUT180 lag OUT90, OUT270 lag OUT180 and OUT0
    lag OUT270. ``phase_error_deg`` is the largest deviation of the four lags
    from 90 degrees, wrapped into -180 to 180 degrees. A set that rotates the
    wrong way therefore reads close to 180 degrees.

Supply current
    ``idd_ma`` is the time average of ``idd`` over the window. A negative
    average is rejected, because it shows that the current was written with
    the wrong sign.

Pin DC
    ``pindc`` averages each output over the window by the trapezoidal rule,
    positive out of the pin, and ``pin_dc_ua`` is the one of largest
    magnitude with its sign. The nodes named with ``--nodes`` are averaged
    over the same window.

Settling
    ``quadrature`` prints every spectrum figure over the last N cycles and
    measures each output's amplitude again over the N cycles before them.
    ``settling_pct`` is the largest of ``|A_before / A_last - 1| * 100`` over
    the four outputs, so a record that is still growing or decaying reads as
    unsettled. The record must hold 2N whole cycles.

Amplitude envelope
    The envelope used for wake-up and overshoot is a sliding one-cycle
    projection of each output at the final frequency, with the window mean
    removed, evaluated at every sample and stamped at the end of its window.
    It ignores the bias and the harmonics, but it trails the true amplitude by
    about half a cycle and smooths a ringing envelope slightly (by about 1.5%
    of the overshoot for a 12 us ringing period at 1 MHz).

Wake-up time
    The final amplitude of each output is its amplitude over the last N cycles.
    For each output the settling instant is the first envelope sample after
    which the envelope stays within 10% of that final amplitude up to the end of
    the record. ``t_wake_us`` is the latest settling instant of the four,
    measured from the release. The release is ``--release T`` or, without it,
    the last falling crossing of ``pd`` through the middle of its swing. The
    outputs must have settled before the last N cycles start, and they must be
    outside the band at some time after the release.

Overshoot
    The mean amplitude is the average of the four outputs. Its initial value
    is measured over up to N whole cycles ending at the step, and its final
    value over the last N cycles. With ``change = final - initial``, the
    excursion is the largest value of ``(envelope - final)`` after the step for
    a rising step, or of ``(final - envelope)`` for a falling one, and never
    less than zero. Then ``overshoot_pct = excursion / |change| * 100``. A
    change below 0.5% of the final amplitude is rejected as no step.
    With several step times, which must rise, each step is judged up to the
    next: its final value is taken over the N cycles before the next step (the
    record's end for the last), its initial value does not reach back past the
    step before, and ``overshoot_pct`` is the worst of the steps. The agcstep
    bench (``tclsh bench/macro.tcl agcstep``) takes four steps in each of two
    records, with N = 10.

Accuracy
--------

``linearize`` interpolates linearly, which lowers the amplitude by about
``(2 pi f dt)^2 / 12``. The ngspice record in the tests, at a 20 ns step, reads
9.984 uA for 10 uA, while the same deck at a 2 ns step reads 9.9998 uA.

The trapezoidal sums are exact for whole cycles on the sample grid. When the
window ends fall between samples, the floor for THD is about -72 dBc over
20 cycles at 50 samples per cycle. It falls with the square of the step, to
below -100 dBc at 2 ns and 1 MHz.

Rejected inputs
---------------

The command fails, with no figure printed, for a missing or empty file, a
header that does not start with ``time``, no data rows, a row with the wrong
number of fields, a field that is not a finite number, time that does not
increase, a missing or repeated output column, fewer than N whole cycles,
fewer than 20 samples per cycle, a negative mean supply current, a node
named with ``--nodes`` that is not in the record, and an unknown command or
option. Wake-up also fails without a release time, when the
release is outside the record, or when the outputs settle too late. Overshoot
also fails without ``--step``, for a step inside the last N cycles, with fewer
than 2 cycles before the step, or without a change of amplitude.

Tests
-----

``tclsh tests/oscmeas_test.tcl`` runs the command on the records in
``tests/cases`` and prints one line per case and then the count of passes and
failures. The records are written by ``tclsh tests/cases/make_cases.tcl``,
which also runs ngspice on ``tests/cases/ngspice_quad.cir`` for a record in
the simulator's own format. The cases are:

- a clean set at 1 MHz and at 1.25 MHz, and the ngspice record;
- one output at 8 uA or 12 uA, with the worse output first and then last;
- a third harmonic of -35 dBc beside a ninth at -45 dBc, in both orders, and
  a tenth harmonic that must not count;
- a 2 degree phase error in the first pair and in the last pair, and a set
  rotating the wrong way;
- a wake-up in which the slowest output ramps to 10 uA over 15 us, placed
  first and then last, with the release given and taken from ``pd``;
- amplitudes still growing or decaying at 1000/s and 2000/s, the faster
  output first and then last, and a settled set;
- a second-order amplitude step of 5% with 16.3% overshoot, rising and
  falling;
- pin DCs of 3, 2, 1 and 0.5 uA with alternating signs at 1.03 MHz, with the
  largest positive and then the largest negative one first and last, and two
  node voltages with a ripple, where a mean over the whole record rather than
  whole cycles is 0.06 to 0.08 uA off;
- each rejected input listed above that a record can show.

All 53 cases pass (tclsh tests/oscmeas_test.tcl). The macro benches run the same commands through signoff.
