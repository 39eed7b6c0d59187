Core failure: the push-pull pins moved the core off 1 MHz
=========================================================

With the push-pull pins, the first redrawn core gave 0.085 to 3.41 degrees over the 20 samples at ss, one
over the specification's 3 degrees (sample 14), at 0.79 to 0.98 MHz (core bench, ss, 20 samples,
extracted, IB1 = 8 uA, with an earlier order of the pin groups). In its final order the core runs at
0.891 MHz without mismatch, against 0.953 MHz for the core of the cells before the push-pull pins at the
same IB1 (core bench, ss, extracted).

Cause. The bench's IB1 of 8 uA had been set for the earlier cells. The cells with push-pull pins run about
6% slower at the same IB1, so the row was judged below the 1 MHz at which it is defined.

Fix. IB1 is 9.5 uA in the core bench, which gives 0.991 MHz at ss without mismatch, and 0.047 to 2.78
degrees over the 20 samples at 0.88 to 1.07 MHz, all within 3 (whole configuration run, ss, extracted).
The schematic at 9.5 uA still gives one sample over 3 degrees (3.55, core bench, ss, 20 samples,
schematic), so the row's margin is thin.
