# Extracts the drawn core for the macro's simulations: capacitance only, like the sign-off tool's own
# extraction, but with parallel devices of the same size merged into one instance of multiplier m, so
# that the macro's transients evaluate each matched array once, and with coupling capacitances under
# 1 fF left out (about 3,900 of 4,600, 0.85 pF of 22.5 pF). A 10 us transient of the macro at ss then
# took 1.4 times the schematic's time, against 2.5 times with every capacitance and device.
# Run from build/layout after layout/niaquad_core.tcl; writes build/extracted/niaquad_core.spice.
crashbackups stop
drc off
gds read ../gds/niaquad_core.gds
load niaquad_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 1
ext2spice merge aggressive
ext2spice -o ../extracted/niaquad_core.spice
quit -noprompt
