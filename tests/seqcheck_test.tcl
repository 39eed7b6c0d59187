#!/usr/bin/env tclsh
# Runs tools/seqcheck.tcl on the sequences in tests/cases/seq_*.case, each written out as a waveform
# record into build/seqcheck, and on the garbled records in tests/cases/seq_garbled_*.txt.
#
# A case file is a Tcl dictionary. Times are in clock periods from the first rising edge, so an
# integer is a rising edge and 10.75 lies in the low phase after edge 10.
#   period      clock period in seconds
#   end         last edge of the record
#   pd          {time level ...}, starting with {0 1}
#   amp_ok      {time level ...}
#   outputs     {{time state} ...} with state as {ready run bias_en}, x for half the supply; a third
#               element gives the delay in ns after that time (1.5 ns when left out)
#   d0, d90     {time value ...}, the outputs' differential currents, linear between the points
#   columns     column order of the record (the default is the bench's)
#   require     scenarios passed to --require
#   expect      {figure low high ...}, or {fails PATTERN}

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools seqcheck.tcl]
set cases [file join $root tests cases]
set out [file join $root build seqcheck]
file mkdir $out
unset -nocomplain env(SIGNOFF_DIR)

set vdd 1.8
set offset 20e-9
set ramp 1e-9

# breakpoints of a logic signal from {time level} pairs, ramps centred on each change
proc logic_points {changes start} {
    global vdd ramp
    set level [expr {$start * $vdd}]
    set points [list 0.0 $level]
    foreach {time value} $changes {
        set next [expr {$value eq "x" ? 0.5 * $vdd : $value * $vdd}]
        if {$next == $level} {
            continue
        }
        lappend points [expr {$time - $ramp / 2}] $level [expr {$time + $ramp / 2}] $next
        set level $next
    }
    return $points
}

proc seconds {period time} {
    global offset
    expr {$offset + $time * $period}
}

# value of breakpoints at time, walking forward with a cursor
proc walk {name time} {
    upvar #0 points_$name points cursor_$name cursor
    set count [llength $points]
    while {$cursor + 3 < $count && [lindex $points $cursor+2] <= $time} {
        incr cursor 2
    }
    set t0 [lindex $points $cursor]
    set v0 [lindex $points $cursor+1]
    if {$cursor + 3 >= $count || $time <= $t0} {
        return $v0
    }
    set t1 [lindex $points $cursor+2]
    set v1 [lindex $points $cursor+3]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc synthesize {case path} {
    global offset
    set period [dict get $case period]
    set end [dict get $case end]
    set stop [seconds $period [expr {$end + 0.6}]]

    # clock
    set clock {}
    for {set m 0} {$m <= $end} {incr m} {
        lappend clock [seconds $period $m] 1 [seconds $period [expr {$m + 0.5}]] 0
    }
    set signals(clk) [logic_points $clock 0]

    set changes {}
    foreach {time level} [dict get $case pd] {
        lappend changes [seconds $period $time] $level
    }
    set signals(pd) [logic_points [lrange $changes 2 end] [lindex $changes 1]]

    set changes {}
    if {[dict exists $case amp_ok]} {
        foreach {time level} [dict get $case amp_ok] {
            lappend changes [seconds $period $time] $level
        }
    }
    set signals(amp_ok) [logic_points $changes 0]

    foreach name {bias_en run ready} {
        set moves($name) {}
    }
    foreach entry [dict get $case outputs] {
        lassign $entry time state delay
        if {$delay eq ""} {
            set delay 1.5
        }
        set at [expr {[seconds $period $time] + $delay * 1e-9}]
        foreach name {ready run bias_en} bit [split $state ""] {
            lappend moves($name) $at $bit
        }
    }
    foreach name {bias_en run ready} {
        set signals($name) [logic_points $moves($name) 0]
    }

    foreach name {d0 d90} {
        set points {0.0 0.0}
        if {[dict exists $case $name]} {
            foreach {time value} [dict get $case $name] {
                lappend points [seconds $period $time] $value
            }
        }
        set signals($name) $points
    }

    # the union of every breakpoint
    set times [list 0.0 $stop]
    foreach name [array names signals] {
        foreach {time value} $signals($name) {
            if {$time > 0 && $time < $stop} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique [lmap time $times {format %.12e $time}]]

    set columns {clk pd amp_ok bias_en run ready d0 d90}
    if {[dict exists $case columns]} {
        set columns [dict get $case columns]
    }
    foreach name [array names signals] {
        global points_$name cursor_$name
        set points_$name $signals($name)
        set cursor_$name 0
    }
    set channel [open $path w]
    puts $channel [join [concat time $columns] " "]
    foreach time $times {
        set row [list $time]
        foreach name $columns {
            lappend row [format %.9e [walk $name $time]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc run {arguments} {
    global tool
    set status [catch {exec [info nameofexecutable] $tool {*}$arguments 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list 1 $output]
    }
    return [list $status $output]
}

# figures of the output, and the lines that are not figures (the failure notes)
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc judge {label status output expect} {
    global passed failed
    set problems {}
    if {[lindex $expect 0] eq "fails"} {
        if {!$status} {
            lappend problems "exited 0"
        }
        if {[regexp -line {^\w+ = } $output]} {
            lappend problems "printed a figure"
        }
        if {![regexp -nocase -- [lindex $expect 1] $output]} {
            lappend problems "message does not match '[lindex $expect 1]'"
        }
    } elseif {$status} {
        lappend problems "exited non-zero"
    } else {
        set values [figures $output]
        foreach {name low high} $expect {
            if {![dict exists $values $name]} {
                lappend problems "no $name"
            } elseif {[dict get $values $name] < $low || [dict get $values $name] > $high} {
                lappend problems "$name = [dict get $values $name], expected $low..$high"
            }
        }
    }
    if {[llength $problems]} {
        incr failed
        puts "FAIL $label: [join $problems {; }]"
        puts "     [string map {\n "\n     "} [string trim $output]]"
    } else {
        incr passed
        puts "pass $label"
    }
}

set passed 0
set failed 0

# sequences
foreach path [lsort [glob -directory $cases seq_*.case]] {
    set name [file rootname [file tail $path]]
    set channel [open $path r]
    set case [read $channel]
    close $channel
    set record [file join $out $name.txt]
    synthesize $case $record
    set require none
    if {[dict exists $case require]} {
        set require [dict get $case require]
    }
    lassign [run [list $record --vdd $vdd --require $require]] status output
    judge $name $status $output [dict get $case expect]
}

# records that must fail
foreach {name pattern} {
    seq_garbled_nan "not a number: 'nan'"
    seq_garbled_word "not a number: 'high'"
    seq_garbled_truncated "8 fields"
    seq_garbled_missing_column "no column 'ready'"
    seq_garbled_time "time does not increase"
    seq_garbled_empty "empty file"
    seq_garbled_header_only "no data"
    seq_garbled_pd_low "must start in power-down"
    seq_garbled_no_clock "no clock"
} {
    lassign [run [list [file join $cases $name.txt] --vdd $vdd --require none]] status output
    judge $name $status $output [list fails $pattern]
}
lassign [run [list [file join $cases no_such_record.txt] --vdd $vdd]] status output
judge "missing record" $status $output {fails "no such file"}
lassign [run [list [file join $out seq_complete.txt]]] status output
judge "no supply given" $status $output {fails "usage"}
lassign [run [list [file join $out seq_complete.txt] --vdd 1.8 --require warmup]] status output
judge "unknown scenario" $status $output {fails "unknown scenario 'warmup'"}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
