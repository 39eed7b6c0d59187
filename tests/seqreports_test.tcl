#!/usr/bin/env tclsh
# Runs the readers of tools/seqreports.tcl on the records in tests/cases

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools seqreports.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc text {name} {
    global cases
    return [seqreports::read_file [file join $cases $name]]
}

proc expect {label script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        puts "FAIL $label: $result"
    } elseif {$result ne $expected} {
        incr failed
        puts "FAIL $label: $result, expected $expected"
    } else {
        incr passed
    }
}

proc expect_error {label script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        incr failed
        puts "FAIL $label: gave $result"
    } elseif {![regexp -nocase -- $pattern $result]} {
        incr failed
        puts "FAIL $label: message '$result' does not match '$pattern'"
    } else {
        incr passed
    }
}

# reset test
expect "three unknown outputs" {seqreports::unknown_outputs [text seq_reset_three.log]} 3
expect_error "two counts" {seqreports::unknown_outputs [text seq_reset_twice.log]} {2 unknown_outputs lines}
expect_error "garbled count" {seqreports::unknown_outputs [text seq_reset_garbled.log]} {not a count}
expect_error "no count" {seqreports::unknown_outputs [text seq_reset_missing.log]} {0 unknown_outputs lines}
expect_error "missing log" {seqreports::read_file [file join $cases seq_reset_none.log]} {missing file}

# violations
expect "route, antenna and DRC" {seqreports::route_violations [text seq_route.json] [text seq_drc_two.lyrdb]} \
    {route 4 antenna 1 drc 2 total 7}
expect "clean DRC" {dict get [seqreports::route_violations [text seq_route.json] [text seq_drc_clean.lyrdb]] drc} 0
expect_error "no antenna metric" {seqreports::route_violations [text seq_route_no_antenna.json] [text seq_drc_two.lyrdb]} \
    {antenna__violating__nets missing}
expect_error "truncated DRC" {seqreports::route_violations [text seq_route.json] [text seq_drc_truncated.lyrdb]} \
    {not a complete report}

# timing
expect "slow corner" {seqreports::slacks [text seq_sta_slow.log]} {setup 37.1872 hold 0.8132}
expect "negative setup" {dict get [seqreports::slacks [text seq_sta_fast.log]] setup} -1.2500
expect_error "infinite slack" {seqreports::slacks [text seq_sta_inf.log]} {not a number}
expect_error "no hold" {seqreports::slacks [text seq_sta_cut.log]} {no worst hold}
expect_error "no end" {seqreports::slacks [text seq_sta_no_end.log]} {cut short}
expect_error "unclocked" {seqreports::slacks [text seq_sta_unclocked.log]} {without a clock}

# worst of the corners, in both orders
expect "worst second" {seqreports::worst {slow 37.1872 fast -1.25}} {fast -1.25}
expect "worst first" {seqreports::worst {fast -1.25 slow 37.1872}} {fast -1.25}
expect "worst hold" {seqreports::worst {slow 0.8132 fast 0.1169}} {fast 0.1169}
expect_error "no corners" {seqreports::worst {}} {no corner values}

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
