Amplitude loop failure: the trim preset not reached within BIAS at ss
======================================================================

With the trim preset moved to two trim-device units fed 10 uA (5 uA each), the wakeup deck at ss, 1.62 V, −20 C (extracted core) showed no output current through the whole of BIAS and a burst mode after the release, and the wake-up measurement found no settled amplitude. A debug transient of the same deck showed ERR falling from 1.40 V to only 1.03 V over the 12.8 us of BIAS, where the preset lies near 0.8 V, so the trim stayed near zero and the loop had no gain at the release.

Cause
-----

ERR started from VDD, where power-down held it, and the preset had to pull 30 pF down through the hold switches into the VPRE diode. That diode now carries 5 uA per unit from its own feed, so at ss it has little current to spare above its feed. The earlier preset (a W = 8 um diode fed 4 uA) had four times the spare current and still reached its level only late in BIAS at ss.

Fix
---

In power-down ERR is now held at VSS by an nfet on PD instead of at VDD, and the unused PD inverter of the cell went with the old pull-up. In BIAS the diode is off until ERR reaches VPRE, so the whole 10 uA feed charges C_agc, and the preset is reached in a time set by the feed rather than by the diode's spare current. The trim sources are off in power-down whatever ERR is, because the detector pulls VBP to VDD.

The change does not make the ss corner work. In the same deck at ss the outputs now sit at −27 to −15 uA through BIAS, and after the release the macro settles into a state with −10 to +17 uA of DC on the pins and no regulated amplitude (wakeup deck, ss, extracted core). ERR was not probed in that run, so whether the preset is now reached at ss is not shown. At tt the change costs wake_peak 51.4 uA against 35.9 uA, from the first microseconds of BIAS, while ERR climbs through the high-trim range.
