Wake-up sequencer
=================

The wake-up sequencer (``niaquad_seq``) brings the oscillator out of power-down in a fixed order. It enables the bias, then releases the capacitors of both allpass sections, and finally raises READY once the window comparator has reported the amplitude in range for long enough. It is synthesisable SystemVerilog in ``rtl/niaquad_seq.sv`` and is clocked from CLK (5 to 20 MHz, 10 MHz nominal).

Ports
-----

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
clk        input      sequencer clock
pd         input      power-down, high active, asynchronous
amp_ok     input      window comparator output, asynchronous
bias_en    output     bias enable, high in BIAS, RUN and READY
run        output     capacitor release, high in RUN and READY
ready      output     amplitude settled, high in READY only
=========  =========  =====================================================

States
------

The state register holds the outputs themselves, so every output is driven straight from a flip-flop and never glitches on a state change.

=======  ===========================  ==========================================================
State    {ready, run, bias_en}        Left for
=======  ===========================  ==========================================================
OFF      000                          BIAS on the first clock after reset release
BIAS     001                          RUN after 128 clocks
RUN      011                          READY once amp_ok has been sampled high on 8 clocks in a
                                      row, or BIAS after 1024 clocks without that
READY    111                          RUN once amp_ok has been sampled low on 8 clocks in a row
=======  ===========================  ==========================================================

A return from RUN to BIAS holds the capacitors again, so the next RUN starts from a new kick. A single counter serves as the 128-clock and the 1024-clock timer. A second counter of three bits filters amp_ok in both directions and is cleared on every state change and on every sample that agrees with the current state.

Power-down, reset and clock gate
--------------------------------

pd clears a two-flop reset synchroniser asynchronously. Its output is the asynchronous reset of every other flop, so pd forces OFF at once and the release is synchronous to the clock. amp_ok passes through its own two-flop synchroniser.

The clock is gated by a latch that is transparent while clk is low, followed by an AND gate, which is the function of a standard-cell ICG (``sky130_fd_sc_hd__dlclkp``). Its enable is the inverse of pd. While pd is high the registers see no clock edge, so the sequencer draws no clock power in power-down. In synthesis the gate becomes one ``sky130_fd_sc_hd__dlclkp_1`` (see Synthesis below).

Note that the enable of the clock gate is asynchronous. A pd edge close to a rising clock edge can give a runt pulse on the gated clock. On release such a pulse can reach only the first reset synchroniser stage, which is allowed to go metastable, because every other flop is still held in reset. On assertion every flop is being cleared anyway. The path from pd to the latch must therefore be declared false in timing analysis.

Timing
------

Counted in rising clock edges after pd falls, with pd released while clk is low:

=======================================  ======  =============
Event                                    Edge    At 10 MHz
=======================================  ======  =============
reset released                           2       0.2 µs
bias_en rises (BIAS)                     3       0.2 to 0.3 µs
run rises (RUN)                          131     13.0 to 13.1 µs
RUN timeout back to BIAS                 1155    about 116 µs
=======================================  ======  =============

ready rises on the 10th rising edge after amp_ok rises, which is two clocks of synchroniser and eight samples of the filter. It falls on the 10th edge after amp_ok falls. Any shorter pulse or dropout of amp_ok is ignored.

Testbench
---------

``tests/seq_tb.sv`` is a self-checking Icarus testbench. It checks the outputs in power-down and that the gated clock stops, the exact edge counts of BIAS and RUN, that amp_ok pulses and dropouts of 7 clocks are ignored while 8 are accepted, the 1024-clock timeout and the new BIAS that follows it, and 200 power-down pulses of random phase and length. An unknown output at any time after the first power-down counts as a failure. It is run by ``make test-seq``, which prints ``N passed, N failed`` as its last line and exits non-zero on a failure. The current result is 421 passed, 0 failed.

Reset test
----------

``tests/seq_reset_tb.sv`` is the reset test that the sign-off bench ``seqreset`` runs in Icarus (``bench/seqreset.tcl``). pd is high from time zero while clk and amp_ok are unknown. The clock starts at 3 ns, and pd is then released and asserted again 60 times at random phases, each release long enough (14 to 30 µs) to reach RUN. amp_ok toggles at random while pd is low and is unknown while pd is high. The outputs are sampled on every falling clock edge, on every output change and 0.5 ns after each assertion of pd, from 1 ns onwards. The bench prints ``unknown_outputs``, the number of samples with an unknown or floating output, and fails when the test takes fewer than 1000 samples or never reaches RUN. The current result is 14341 samples over 61 resets and ``unknown_outputs = 0`` (``signoff sim signoff/niaquad.toml seqreset``, under a second). A copy of the RTL whose state register has no reset gave 17.

Co-simulation
-------------

Analog decks run the sequencer in ngspice through the XSPICE ``d_cosim`` model and Icarus Verilog (``simulation="ivlng"``). ``make rtl`` builds the image ``build/rtl/niaquad_seq.vvp`` with ``iverilog -g2012`` from the RTL and the co-simulation top ``niaquad_seq_cosim`` in ``tools/niaquad_seq_cosim.sv``. That top adds nothing but a power-down edge one picosecond after time zero, because the first input values reach Icarus before any process waits on them.

``spice/niaquad_seq.spice`` holds the subcircuit ``niaquad_seq_link``:

=========  ==========================================================
Pin        Function
=========  ==========================================================
VDD        supply, for symmetry with the driver cells (not loaded)
VSS        ground of the input pins
CLK        clock input, 2 fF
PD         power-down input, 2 fF
AMP_OK     window comparator input, 2 fF
BIAS_EN    bias enable output, 1 kΩ
RUN        capacitor release output, 1 kΩ
READY      ready output, 1 kΩ
=========  ==========================================================

The inputs are converted by an ``adc_bridge`` with its threshold at vdd/2 and 100 ps delay. ``d_cosim`` adds 500 ps from clock to output, about the clock-to-output delay of a flop. The outputs come from a ``dac_bridge`` that swings from 0 to {vdd} with 1 ns edges (vdd/2 for an unknown value), through 1 kΩ. The bridges stand only for the logic's own input and output cells. The deck must define the parameter vdd, and the outputs are referred to ground rather than to VSS.

The image is named by ``$ROOT/build/rtl/niaquad_seq.vvp``. signoff replaces ``$ROOT`` in the deck and in every project file that the deck includes, and links the image into the run folder. The subcircuit file must therefore be included from the deck or from a SPICE file that the deck includes, never from a netlist that xschem writes, and only once. A deck at the top of the project tree includes it as ``.include spice/niaquad_seq.spice``, a deck in ``bench/`` as ``.include ../spice/niaquad_seq.spice``, and a file in ``spice/`` as ``.include niaquad_seq.spice``. A macro instantiates it as:

.. code-block:: spice

   xseq VDD VSS CLK PD AMP_OK BIAS_EN RUN READY niaquad_seq_link

ngspice run by hand does not replace ``$ROOT``, and Icarus then waits for ever on a file that it cannot open. A hand run must use copies of the deck and of ``spice/niaquad_seq.spice`` in which ``$ROOT`` is written out, for example with ``sed 's|\$ROOT|/path/to/project|g'``.

Link check
----------

The deck ``bench/seqlink.spice`` runs the link alone. CLK is a 10 MHz pulse with 1 ns edges through 50 Ω, PD and AMP_OK come through 1 kΩ, and each output drives 20 fF. PD is released at 1 µs and asserted again at 33 µs, and AMP_OK is high from 15 µs to 30 µs. The deck prints:

==================  ===================================================  ==========
Figure              Meaning                                              Value
==================  ===================================================  ==========
t_bias_us           PD release to bias_en rising                         0.221
t_run_us            PD release to run rising                             13.021
t_ready_us          PD release to ready rising                           14.921
t_ready_low_us      amp_ok falling to ready falling                      0.921
pd_outputs_low      1 if every output stays below vdd/10 in power-down   1
==================  ===================================================  ==========

The value of t_run_us is from ``signoff sim`` at tt with the 128-clock BIAS, which gave the other values again within 1 ns. The other values were also the same within 1 ns in earlier runs through ``signoff sim`` at ss and ff and in a hand run at 1.8 V, made with a shorter BIAS, on which they do not depend. The 36 µs transient takes under a second. Note that ``d_cosim`` starts every output at 0 and reports only changes, so an output that Icarus holds unknown from time zero would still read 0 in the deck. The Icarus testbench is the check for unknown outputs.

Testbench around the oscillator model
-------------------------------------

The bench ``seqbench`` runs the sequencer in its place beside the oscillator, with the oscillator as its Verilog-A model. It is a command bench, ``bench/seqbench.tcl``, with ``no_corners`` and the row seq_bench of the specification (no failed check). It writes one ngspice deck for each clock, at 5, 10 and 20 MHz, runs them one after the other, and checks each waveform with ``tools/seqcheck.tcl``. It prints the failures of each clock and their sum as ``failures``.

The circuit is in ``bench/seqbench.spice``. The model (``build/model/niaquad.osdi``, built by ``make model``) is loaded with ``pre_osdi``, and the sequencer comes through ``niaquad_seq_link`` as in the macro. The image and the model are linked into the run folder under relative lower-case names, because ngspice lowercases the path that ``d_cosim`` opens. CLK is a pulse with 2 ns edges through 50 Ω. PD comes through 1 kΩ with 2 ns edges. IB1 (9.4 µA) and IB2 (10 µA) come from cascoded pfet sources as in the macro benches, and each output goes into a 0.9 V load through 200 Ω with 2 pF. The model's AMP_OK drives the sequencer's input directly. For the timeout, an nfet of the bench (W = 10 µm, its gate driven through 1 kΩ) holds that node low against the model's 1 kΩ output resistance.

The bench stops with a non-zero exit, and so gives no figure, when the image or the model is missing, when ngspice fails or prints an error, when its log shows that the co-simulator did not load (``Unable to open input file``, ``mismatched XSPICE/co-simulator``) or that a timestep failed, when no waveform was written, and when the checker cannot read the waveform.

Scenarios
~~~~~~~~~

Each clock runs the same sequence in one transient, because the co-simulated sequencer starts only once in a run. PD is released in the low phase of the clock and asserted in its high phase, so every count is exact and every assertion lies at least a quarter period from a clock edge.

=====================================  ===================================================================
Scenario                               Stimulus
=====================================  ===================================================================
PD release                             PD falls about 2 µs after the start
PD in OFF                              PD rises after the first clock edge following the release and is
                                       released 1 µs later
BIAS, RUN, READY                       the model runs from its kick, and AMP_OK comes from the model
AMP_OK lost and regained               50 µs into RUN, IB2 steps to 12 µA (the set point moves 20 %), and
                                       50 µs later back to 10 µA, so AMP_OK is lost and regained twice
PD in READY                            50 µs after the second step, PD for 2 µs
PD in RUN                              5 clocks into RUN, before the filter can pass, PD for 2 µs
PD in BIAS                             64 clocks into BIAS, PD for 2 µs
RUN timeout and a new BIAS             the bench holds AMP_OK low from that power-down on, so RUN times out,
                                       lifts the hold 64 clocks into the new BIAS, and ends the run 50 µs
                                       after the following RUN starts
=====================================  ===================================================================

The transients are 533, 371 and 290 µs long at 5, 10 and 20 MHz.

Checks
~~~~~~

The checker is written from this description and shares no code with the RTL. It reads the clock, PD, AMP_OK at the sequencer's input, the three outputs, and the oscillator's differential output currents d0 = (i0 - i180) / 2 and d90 = (i90 - i270) / 2, whose root sum of squares is the amplitude. Each signal is made logic at half the supply, and an output is read 0.5 ns before each rising clock edge and a fifth of a period after it. The checker follows the observed state from edge to edge and, at each edge, predicts the states allowed after it:

=============  ==================================================================================
State          Allowed after a rising edge
=============  ==================================================================================
OFF            BIAS on the third edge after the release, OFF before it
BIAS           RUN on the 128th edge of BIAS, BIAS before it
RUN            READY on the first edge, 8 or more into RUN, at which AMP_OK was sampled high on the
               8 edges that lie 9 to 2 edges back; otherwise BIAS on the 1024th edge of RUN, RUN
               before it
READY          RUN on the first edge, 8 or more into READY, with AMP_OK sampled low on those 8 edges
=============  ==================================================================================

AMP_OK counts as sampled at neither level when it crosses within 2 ns of an edge, and so does a release within 2 ns of one. Either outcome that such a sample allows is accepted. A state that differs from the prediction is one failure, and the checker then follows the observed state, so a transition one edge late counts twice (missed, then unexpected). The checks are:

====================  =====================================================  ===========================
Check                 Passes when                                            Scenarios
====================  =====================================================  ===========================
release               OFF gives BIAS on the third edge after PD falls        PD release, restart after
                                                                             each PD
bias_count            RUN follows 128 clocks of BIAS                         BIAS, the BIAS after a
                                                                             timeout
ready_rise            READY rises after 8 samples of AMP_OK high             READY, regain
ready_fall            READY falls after 8 samples of AMP_OK low              AMP_OK lost
timeout               BIAS follows 1024 clocks of RUN without READY          RUN timeout
kick_hold             d0 and d90 at the end of that BIAS are within 1 µA of  RUN timeout (new kick)
                      their values at the end of the last BIAS after a
                      release, and swing by less than 1 µA over its last
                      32 clocks
pd_async              every high output falls within 5 ns of PD, which       PD in each state
                      comes more than 5 ns before the next clock edge
pd_hold               no output moves while PD is high (after the 50 ns of   PD in each state
                      pd_async), every output low at release
pd_discharge          the amplitude is under 1 µA at release                 PD in each state
clock_to_output       every output change lands 0 to 5 ns after an edge      all
stable                no output moves between edges                          all
levels                every output is below a tenth or above nine tenths     all
                      of the supply at each reading
====================  =====================================================  ===========================

A prediction that an edge does not change the state is also checked at every edge, so any change of state that the description does not allow is a failure. Every scenario must also have been reached: the release, a counted BIAS, a READY, a lost and a regained READY, a timeout, the BIAS after it with its kick, a READY after it, PD in OFF, BIAS, RUN and READY, and a restart after each. Each scenario that was not reached is one failure.

The checker's tests, ``tests/seqcheck_test.tcl`` (run by ``make unit-test``), write waveforms from the sequences in ``tests/cases/seq_*.case`` and compare the checker's figures with the answers that each case states. The complete sequence at 20 MHz must give 28 passed checks, no failure and every scenario. Each other case moves one event of it: BIAS, release, READY, its fall and the timeout one edge early or late, PD answered on the next clock edge, 6 ns late, or 1 ns before an edge, a slow clock-to-output delay, a glitch between edges, an output at half the supply, a direct step from BIAS to READY, an AMP_OK dropout of 7 clocks that must be ignored and one that a faulty filter takes, AMP_OK crossing 1 ns before an edge, an amplitude left high in power-down, a BIAS after the timeout that holds another current, moves in its last quarter or keeps the oscillation, the columns in another order, and a short record that misses 13 scenarios. The worst PD and clock-to-output delays are tested with the worst event first and last. Records that are empty, have a header only, lack a column, hold nan or a word, are truncated, go back in time, start with PD low or have no clock must fail with their message. The last run gave 46 passed, 0 failed.

The planted fault ``tests/faults/seq_filter_short.patch`` ends the amp_ok filter one sample early, and the configuration expects seq_bench to fail under it.

Result
~~~~~~

The figures below are from ``signoff sim signoff/niaquad.toml seqbench --corner tt`` on the project's model (``model/niaquad.va`` with its default parameters) and the RTL of this revision:

==============================  ==========  ==========  ==========
Figure                          5 MHz       10 MHz      20 MHz
==============================  ==========  ==========  ==========
failures                        0           0           0
checks passed                   30          30          30
worst PD to output (ns)         2.40        2.11        2.18
worst clock to output (ns)      2.55        2.78        2.59
analysis time (s)               13.0        15.9        19.9
==============================  ==========  ==========  ==========

Each clock reached every scenario: four releases with their counted BIAS, four READY rises of which two regained READY after a loss, one timeout with its new BIAS and kick, and PD in OFF, BIAS, RUN and READY, each followed by a clean restart. The bench took 64 s of CPU time in all, 49 s of it in the three transients.

At 20 MHz the model's AMP_OK settled 17.2 µs after RUN rose, and READY rose 0.48 µs later, against a timeout of 51.2 µs. Each IB2 step cleared AMP_OK for 8.7 to 8.8 µs. The model's AMP_OK toggles several times within 0.6 to 1.0 µs each time that the amplitude crosses an edge of the window, and gives a pulse of about 2 ns as the bias is enabled. The filter ignored both. In BIAS the model holds d0 at -18.8 µA (24.7 µA with d90), which is the kick turned into an output current by the loop, and it holds the same currents in the BIAS after a timeout.

With the planted fault (filter one sample short) the same bench gave 10 failures at each clock, 30 in all: READY rose and fell early, and the scenarios of a READY were then no longer reached.

Synthesis
---------

The sequencer is synthesised by the stock OpenROAD flow (ORFS in ``$FLOW_HOME``, platform sky130hd) with Yosys and its slang frontend, on the typical library. ``make synth`` runs the flow's synthesis step alone and converts its netlist (``1_2_yosys.v``) into SPICE, and ``make flow`` continues from the same netlist to the routed block, so the power-down bench and the timing figures are taken from one synthesis.

The RTL's behavioural clock gate stays portable for Icarus. Before flattening, ``flow/clock_gate.tcl`` replaces it with ``flow/niaquad_seq_clock_gate.v``, a single ``sky130_fd_sc_hd__dlclkp_1``, so the netlist holds the kit's integrated clock gate. Its latch is transparent while CLK is low and its output is ANDed inside the cell, so GCLK cannot glitch.

==============================  =====  ==========================================================
Cells                           Count  Notes
==============================  =====  ==========================================================
``dfrtp_1``                     20     every register, with asynchronous reset
``dlclkp_1``                    1      clock gate
``conb_1``                      1      tie-high of the reset synchroniser's input
combinational                   62     next state, timer, filter and their half adders
total after synthesis           84     1003 µm²
total after routing             99     with 6 ``dlygate4sd3`` and 5 ``clkdlybuf4s15`` for hold, 3 clock
                                       buffers and a clock inverter, and 30 tap cells beside them
==============================  =====  ==========================================================

Place and route
---------------

``make flow`` runs the flow from ``flow/config.mk`` and ``flow/constraint.sdc`` into ``build/flow`` on two threads, then KLayout's DRC of the flow. The whole flow takes about 70 s of wall time.

==========================  ==============================================================================
Setting                     Value
==========================  ==============================================================================
clock                       50 ns (20 MHz, the top of the CLK range), 0.25 ns uncertainty
derate                      ``set_timing_derate -early 0.95`` and ``-late 1.05`` in the SDC, for repair and
                            for the figures
false paths                 from pd and amp_ok, which are asynchronous and enter two-flop synchronisers;
                            this includes the path from pd to the clock gate's enable
outputs                     output delay of 10 ns (a fifth of the period) and 20 fF of load
corners                     ``CORNERS = slow fast``: ``ss_100C_1v60`` and ``ff_n40C_1v95`` Liberty
hold margin                 ``HOLD_SLACK_MARGIN = 0.1`` ns
floorplan                   70 × 70 µm die, 50 × 50 µm core, placement density 0.35
==========================  ==============================================================================

The sign-off bench ``seqflow`` (``bench/seqflow.tcl``) remakes the flow where it is older than its inputs, then times the routed netlist (``6_final.v``) with the flow's extracted parasitics (``6_final.spef``) in OpenSTA, one Liberty corner a run, with the same SDC and propagated clocks (``flow/sta.tcl``). It fails when a corner reports a register without a clock or no finite slack. ``route_violations`` is the sum of the detailed router's DRC errors and antenna nets (``5_2_route.json``) and the markers in KLayout's DRC report (``6_drc.lyrdb``). Results from ``signoff sim signoff/niaquad.toml seqflow`` on the routed block of this revision:

==========================  ===========  ===========  ==========
Figure                      slow         fast         Row
==========================  ===========  ===========  ==========
setup slack                 37.187 ns    38.837 ns    0 or more
hold slack                  0.813 ns     0.117 ns     0 or more
detailed route DRC errors   0                         
antenna nets                0                         
KLayout DRC markers         0                         
route_violations            0                         at most 0
==========================  ===========  ===========  ==========

Two endpoints are unconstrained on purpose (the first amp_ok synchroniser flop and the clock gate's GATE), both behind the false paths. Without the derate the worst slacks are 37.309 ns and 0.135 ns.

The flow's own LVS (``make lvs`` in ``$FLOW_HOME``) fails as installed. KLayout stops reading the flow's CDL with ``Can't find a value for a R, C or L device`` (the ``conb_1`` tie cell's resistors), so the sequencer has no LVS result and none is claimed. LVS of the drawn core is made with Magic and netgen through signoff.

Power-down current
------------------

The co-simulated sequencer draws no current in ngspice, so the powerdown bench (``bench/powerdown.spice``) simulates the synthesised netlist on the kit's standard-cell SPICE models. ``tools/seq_spice.tcl`` writes ``build/synth/niaquad_seq.spice``, with the subcircuit ``niaquad_seq_cells`` on the pins of the co-simulation link and copies of the used cells from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice``. Every cell's VPWR and VPB go to VDD through a zero-volt source ``vcells``, and VGND and VNB to VSS. The cells take CLK, PD and amp_ok directly and drive the power-down control's inputs directly.

The macro's blocks and wire loads are in ``spice/niaquad_blocks.spice``, which both views of ``niaquad`` include. ``spice/niaquad.spice`` adds the co-simulation link and serves every other bench, and ``spice/niaquad_cells.spice`` adds the cells and serves the powerdown bench alone. The bench is pdanalog's transient with the sequencer as cells: IB1 = 16 µA, a run from 0.2 to 30 µs, PD high again from 30 µs, and the average supply and bias-pin current from 45 to 60 µs. Its host is that of the other macro benches except for the clock, which is a 10 MHz pulse with 1 ns edges through 50 Ω. CLK must be driven with logic edges. A rail-to-rail sine holds the clock gate's input inverter near its threshold at every edge and costs microamperes at ff, although no register is clocked (see the note on the sine clock).

Results from ``signoff sim signoff/niaquad.toml powerdown --corner ff`` (extracted core, other blocks schematic, ff, 1.98 V, 85 C, low R and C, 879 s):

===================================================  ==========
Figure                                               Value
===================================================  ==========
supply and bias-pin current (``idd_ua``)             0.321 µA
of which the sequencer's cells (``cells_idd_ua``)    0.110 µA
the rest of the macro (difference)                   0.211 µA
RUN reached during the run (``run_v``)               1.980 V
===================================================  ==========

The limit is the specification's 2 µA. The cells' share is the clock gate's front end, which still sees every clock edge, and the leakage of the 84 cells. The figure is taken on the synthesis netlist, so the flow's hold buffers, clock buffers and tap cells are not in it. The three clock buffers and the clock inverter sit behind the gate and are quiet in power-down. A hand-run deck of the cells alone at the same corner, with PD high, drew 0.119 µA with this clock and 10 nA with the clock stopped.

A copy of this revision with the clock gate's enable tied high, so that the registers take the clock in power-down, gave 4.919 µA at ff in the same bench, 4.708 µA of it in the cells (1426 s, run by hand on a patched copy). It is not one of the configuration's planted faults, because the bench takes about 24 minutes under it. The planted logic fault is the filter fault of the testbench above.
