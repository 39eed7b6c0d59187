# readers of the sequencer's reset test and of its flow's reports; each fails on a missing or garbled input

namespace eval seqreports {}

proc seqreports::read_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the count that tests/seq_reset_tb.sv prints as its last figure
proc seqreports::unknown_outputs {log} {
    set counts [regexp -all -inline -line {^unknown_outputs = (\S+)$} $log]
    if {[llength $counts] != 2} {
        error "the reset test printed [expr {[llength $counts] / 2}] unknown_outputs lines, not one"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "unknown_outputs is not a count: $count"
    }
    return [scan $count %d]
}

# an integer metric of the flow's JSON record
proc seqreports::metric {json name} {
    if {![regexp "\"[string map {: \\:} $name]\"\\s*:\\s*(\[^,\}\\s\]+)" $json -> value]} {
        error "metric $name missing"
    }
    if {![string is digit -strict $value]} {
        error "metric $name is not a count: $value"
    }
    return [scan $value %d]
}

# detailed-route DRC errors and antenna nets after repair, and the markers of KLayout's DRC
proc seqreports::route_violations {route_json drc_database} {
    set route [metric $route_json detailedroute__route__drc_errors]
    set antenna [metric $route_json detailedroute__antenna__violating__nets]
    if {![regexp {<report-database>} $drc_database] || ![regexp {</report-database>\s*$} $drc_database]} {
        error "the DRC database is not a complete report"
    }
    set drc [regexp -all {<item>} $drc_database]
    return [dict create route $route antenna $antenna drc $drc total [expr {$route + $antenna + $drc}]]
}

# worst setup and hold slack of one corner's timing log from flow/sta.tcl
proc seqreports::slacks {log} {
    if {[regexp -line {unclocked|no clock} $log line]} {
        error "registers without a clock: $line"
    }
    set result [dict create]
    foreach {check kind} {setup max hold min} {
        if {![regexp "check $check\\n(?:\[^\\n\]*\\n)*?worst slack $kind (\\S+)\\n" $log -> slack]} {
            error "no worst $check slack in the timing log"
        }
        if {![string is double -strict $slack] || [string match -nocase *inf* $slack]} {
            error "worst $check slack is not a number: $slack"
        }
        dict set result $check $slack
    }
    if {![regexp -line {^check end$} $log]} {
        error "the timing log is cut short"
    }
    return $result
}

# the smallest value of {corner value ...}, with its corner
proc seqreports::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no corner values to compare"
    }
    set worst {}
    foreach {corner value} $pairs {
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    return $worst
}
