Section failure: z node off its reference after start-up
========================================================

Seen in the macro at tt (schematic): the first closed loop did not oscillate for 40 us, and later runs
oscillated with one section's z node 50 to 70 mV below VR, the pair of that section half switched and the
outputs of that section at -22 dBc THD.

Cause. The z node balances 18 uA of PMOS source against 18 uA of NMOS copies, so a 1% difference moves it
by 10 mV through RK. The first servo had a 2 pF integrator on a 40 nA tail. During start-up the z copies
come up after the PMOS source, z runs to the supply, the integrator winds up, and at 8 mV/us it needed
tens of microseconds to come back. Its sink also could not go below zero, and the second section, which
receives the first section's small DC offset, needed less than zero.

Fix. The servo runs with one extra tail current while HOLD is high, so z settles within the BIAS state, and
with a 0.3 uA tail afterwards. The PMOS source gives 3.5 Ifold instead of 3.25, and the sink device is
wider, so both sections sit inside the servo's range over the whole IB1 range. Both z nodes now sit within
1 mV of VR 30 us after release (schematic, tt).
