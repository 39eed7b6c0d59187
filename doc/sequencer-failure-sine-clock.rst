Sequencer failure: power-down current with a sine clock
=======================================================

The first powerdown run took the host of the other macro benches (``bench/host.spice``), whose clock is a rail-to-rail 10 MHz sine through 50 Ω. It gave 5.675 uA at ff against 2 uA, of which 5.480 uA flowed in the sequencer's cells (``signoff sim signoff/niaquad.toml powerdown --corner ff``, schematic, 521 s).

Cause
-----

The sine spends about 15 ns of every edge between the thresholds of the clock gate's input inverter, which then conducts from VDD to VSS. The cells alone at ff, 1.98 V, 85 C with PD high drew 3.49 uA with the sine and 0.119 uA with a pulse clock of 1 ns edges, and 10 nA with the clock stopped (a hand-run deck of the generated cell netlist, 1 us averages). The same cells drew 12.2 uA when amp_ok sat at half the supply, so both logic inputs must be driven to a rail in power-down. In the macro, amp_ok_int measured 12 nV there.

Fix
---

CLK is a 1.8 V logic input, so the powerdown bench drives it with a logic clock of 1 ns edges through 50 Ω and keeps the rest of the host as the other benches have it. The other macro benches keep their sine, which the co-simulated sequencer squares without current. A host must give CLK logic edges. A slow or sine clock in power-down costs microamperes at ff even though the registers are gated.
