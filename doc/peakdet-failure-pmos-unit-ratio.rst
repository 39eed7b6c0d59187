PMOS copies off ratio
=====================

The PMOS bias diode was a single W = 5 µm, L = 1 µm device and the pedestal and reference currents were W = 1 µm or
W = 0.98 µm copies of it. These widths fall into different model bins, and at ff, 85 C the W = 1 µm copy carried
1.78 µA instead of 1 µA. The set point had been trimmed at tt with that error in place, so it moved by tens of percent
at the other corners.

The diode is now five W = 1 µm, L = 1.5 µm units, every pedestal and preset current uses the same unit, and the
reference and threshold currents are W = 1 µm devices whose lengths (1.5 µm divided by the wanted fraction) stay in
the same length bin.

The testbenches' own IREF source had a similar fault. Its W = 5 µm, L = 1 µm cascode mirror with the cascode gate at
VDD − 1.3 V ran out of headroom at ss, 1.62 V and gave 4.4 µA. It now uses W = 20 µm, L = 0.5 µm devices with the
cascode gate at VSS.
