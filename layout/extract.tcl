# Extracts the drawn core for the macro's simulations: capacitance only, like the sign-off tool's own
# extraction, but with parallel devices of the same size merged into one instance of multiplier m, so
# that the macro's transients evaluate each matched array once, and with coupling capacitances under
# 1 fF left out, to keep the macro's transients short.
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
