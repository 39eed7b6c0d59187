# synthesis only: the RTL's latch and AND gate become one sky130_fd_sc_hd__dlclkp_1, so that the
# gated clock cannot glitch and the clock tree builder sees an integrated clock gate.
# The slang frontend gives each instance of the behavioural gate a module of its own name.
set behavioural [tee -q -s result.string select -list-mod niaquad_seq_clock_gate*]
if {[llength $behavioural] == 0} {
    error "clock gate: no niaquad_seq_clock_gate module in the design"
}
foreach module $behavioural {
    yosys chtype -map $module niaquad_seq_clock_gate
    yosys delete $module
}
yosys read_verilog [file join [file dirname [info script]] niaquad_seq_clock_gate.v]
yosys hierarchy -check -top $::env(DESIGN_NAME)
