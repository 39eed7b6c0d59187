# Sequencer after the stock flow: route and DRC violations, and the worst setup and hold slack with
# a 5% derate, timed one Liberty corner a run on the routed netlist and its extracted parasitics
source [file join [file dirname [info script]] .. tools seqreports.tcl]

proc fail {message} {
    puts stderr "seqflow: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build flow sta]
}
file mkdir $dir
set design sky130hd/niaquad_seq/base
set results [file join $root build flow results $design]
set reports [file join $root build flow reports $design]
set logs [file join $root build flow logs $design]
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# the flow, remade only where the RTL or its settings are newer
if {[catch {exec make -s flow > [file join $dir make.log] 2>@1}]} {
    fail "make flow failed, see [file join $dir make.log]"
}

# timing, one corner a run
set setup {}
set hold {}
foreach {corner liberty} {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set env(SEQ_FLOW_RESULTS) $results
    set env(SEQ_LIBERTY) [file join $libraries $liberty]
    set log [file join $dir sta_$corner.log]
    if {[catch {exec sta -no_init -exit [file join $root flow sta.tcl] > $log 2>@1}]} {
        fail "OpenSTA failed at the $corner corner, see $log"
    }
    if {[catch {seqreports::slacks [seqreports::read_file $log]} slacks]} {
        fail "$corner: $slacks"
    }
    puts [format "# %s: setup slack %.4f ns, hold slack %.4f ns" $corner [dict get $slacks setup] [dict get $slacks hold]]
    lappend setup $corner [dict get $slacks setup]
    lappend hold $corner [dict get $slacks hold]
}

# violations
if {[catch {seqreports::route_violations [seqreports::read_file [file join $logs 5_2_route.json]] \
        [seqreports::read_file [file join $reports 6_drc.lyrdb]]} violations]} {
    fail $violations
}
puts [format "# detailed route DRC %d, antenna nets %d, KLayout DRC markers %d" \
    [dict get $violations route] [dict get $violations antenna] [dict get $violations drc]]

lassign [seqreports::worst $setup] setup_corner setup_slack
lassign [seqreports::worst $hold] hold_corner hold_slack
puts "# worst setup at $setup_corner, worst hold at $hold_corner"
puts "route_violations = [dict get $violations total]"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
