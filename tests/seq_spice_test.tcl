#!/usr/bin/env tclsh
# Runs tools/seq_spice.tcl on the netlists in tests/cases and checks the subcircuit it writes

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools seq_spice.tcl]
set cases [file join $root tests cases]
set out [file join $root build tests seq_spice.spice]
file mkdir [file dirname $out]
set passed 0
set failed 0

proc generate {netlist} {
    global tool cases out
    file delete -force $out
    set status [catch {exec [info nameofexecutable] $tool [file join $cases $netlist] \
        [file join $cases seq_cells.spice] $out 2>@1} message]
    return [list $status $message]
}

proc result {label ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label: $detail"
    }
}

# a clean netlist
lassign [generate seq_netlist.v] status message
result "clean netlist runs" [expr {!$status}] $message
set channel [open $out]
set text [read $channel]
close $channel
foreach {label pattern} {
    "link pins" {(?n)^\.subckt niaquad_seq_cells VDD VSS CLK PD AMP_OK BIAS_EN RUN READY$}
    "supply sense" {(?n)^vcells VDD vpwr 0$}
    "flop pins in library order" {(?n)^xstate_0___dff_pn0_ clk amp_ok pd VSS VSS vpwr vpwr state_0_ sky130_fd_sc_hd__dfrtp_1$}
    "inverter on the state" {(?n)^x_1_ state_0_ VSS VSS vpwr vpwr bias_en sky130_fd_sc_hd__inv_1$}
    "inverter to ready" {(?n)^x_3_ bias_en VSS VSS vpwr vpwr ready sky130_fd_sc_hd__inv_1$}
    "cell copied" {(?n)^\.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q$}
} {
    result $label [regexp -- $pattern $text] "no match for $pattern"
}
result "four cells" [expr {[regexp -all -line {^x} $text] == 4}] "[regexp -all -line {^x} $text] instances"
result "each cell copied once" [expr {[regexp -all {\.subckt sky130_fd_sc_hd__inv_1 } $text] == 1}] "inv_1 copies"

# netlists that must fail, and leave no output
foreach {netlist pattern} {
    seq_netlist_unknown_cell.v {buf_1 is not in}
    seq_netlist_assign.v {assign}
    seq_netlist_constant.v {constant}
    seq_netlist_no_ready.v {no port ready}
    seq_netlist_collision.v {both become node state_0_}
    seq_netlist_none.v {cannot read}
} {
    lassign [generate $netlist] status message
    result "$netlist fails" [expr {$status && [regexp -- $pattern $message] && ![file exists $out]}] \
        "status $status: $message"
}

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
