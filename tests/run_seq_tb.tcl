#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build rtl]
set image [file join $build seq_tb.vvp]
file mkdir $build

proc finish {passed failed} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed != 0 || $passed == 0}]
}

# build
if {[catch {exec iverilog -g2012 -Wall -o $image -s seq_tb \
        [file join $root rtl niaquad_seq.sv] [file join $root tests seq_tb.sv] 2>@1} message]} {
    puts $message
    finish 0 1
}
if {$message ne ""} {
    puts $message
}

# run
# $fatal prints its scope after the count, so the count is found and printed again as the last line
set status [catch {exec vvp -n $image 2>@1} log]
set passed 0
set failed 1
foreach line [split $log "\n"] {
    if {[regexp {(\d+) passed, (\d+) failed$} $line -> passed failed]} {
        continue
    }
    puts $line
}
if {$status && $failed == 0} {
    set failed 1
}
finish $passed $failed
