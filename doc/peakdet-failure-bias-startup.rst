Detector bias did not start in the macro
========================================

The cascode gate VCN was fed from a PMOS copy of VBP, while VBP itself came through an NMOS cascode on VCN. The block
benches start from an operating point, which found the running state, but in the macro the bias starts from
power-down, where both gates sit at their rails. Neither branch could start the other, VBP stayed at VDD, the preset
level VPRE stayed at VSS, and the oscillator stopped in a DC state within 4 µs (agcstep, tt, schematic, with the macro
connected to the new ports outside the project).

VCN is now fed from a copy of the VPC branch, whose current comes straight from IREF, so every bias of the detector
starts as soon as IREF flows. The block figures did not change by more than 0.02 % (peakdet bench, every corner).
