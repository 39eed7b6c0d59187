CCCDTA bench failure: the DC of the output leaking into its harmonics
=====================================================================

Seen in the cccdta bench at tt (schematic): the third harmonic of OUTA read -30.7 dBc at the high trim end
with z driven alone, while the same circuit read -49.6 dBc in a hand-run deck that removed the mean.

Cause. The bench correlated the output with sine and cosine over a window one sample short of a whole
number of periods, without removing the mean. The 30 uA DC of the pin leaked into the sums and swamped a
harmonic of a few nanoamperes.

Fix. Every signal has its mean removed before the correlation (cccdta bench). The first cut's figures for
hd3_trim_low and hd3_trim_high were taken the old way.
