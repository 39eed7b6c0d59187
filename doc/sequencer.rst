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
t_run_us            PD release to run rising                             3.421
t_ready_us          PD release to ready rising                           14.921
t_ready_low_us      amp_ok falling to ready falling                      0.921
pd_outputs_low      1 if every output stays below vdd/10 in power-down   1
==================  ===================================================  ==========

The values were the same within 1 ns through ``signoff sim`` at tt, ss and ff and in a hand run at 1.8 V. The 36 µs transient takes under a second. Note that ``d_cosim`` starts every output at 0 and reports only changes, so an output that Icarus holds unknown from time zero would still read 0 in the deck. The Icarus testbench is the check for unknown outputs.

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

The planted fault ``tests/faults/clock_gate_open.patch`` ties the clock gate's enable high, so the registers take the clock in power-down. Its build remakes the synthesis and the cell netlist (``make synth``), and the fault is aimed at pd_current. On a patched copy of this revision the powerdown bench at ff gave 4.919 µA, of which 4.708 µA in the cells (1426 s).
