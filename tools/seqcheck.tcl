#!/usr/bin/env tclsh
# Checks the wake-up sequencer's pins in a waveform written by wrdata against the sequencer's
# description, edge by edge, and counts the failed checks.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] oscmeas.tcl]

namespace eval seqcheck {
    variable signals {clk pd amp_ok bias_en run ready d0 d90}
    variable outputs {bias_en run ready}

    # clock counts of the sequencer
    variable release_edge 3
    variable bias_clocks 128
    variable run_clocks 1024
    variable filter_clocks 8
    variable sync_clocks 2

    # times in seconds
    variable clock_to_output 5e-9
    variable pd_to_output 5e-9
    variable guard 2e-9
    variable before 0.5e-9

    # output currents left in power-down, and the kick's error and swing at the end of BIAS, as a
    # share of the nominal 10 uA
    variable nominal 10e-6
    variable held_share 0.1

    variable scenarios {release bias_count ready_rise ready_fall ready_regain timeout bias_after_timeout
        kick_hold ready_after_timeout pd_in_off pd_in_bias pd_in_run pd_in_ready restart_after_off
        restart_after_bias restart_after_run restart_after_ready}
    variable states {000 OFF 001 BIAS 011 RUN 111 READY}
}

proc seqcheck::fail {message} {
    return -code error -errorcode SEQCHECK $message
}

# times of the threshold crossings, each as {time level}
proc seqcheck::crossings {times values threshold} {
    set result {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($lastValue < $threshold) != ($value < $threshold)} {
            set at [expr {$lastTime + ($threshold - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            lappend result [list $at [expr {$value >= $threshold}]]
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

proc seqcheck::value_at {name time} {
    variable trace
    set times [dict get $trace time]
    set values [dict get $trace $name]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    oscmeas::interpolate $times $values $index $time
}

# 0 below a tenth of vdd, 1 above nine tenths, x between
proc seqcheck::level {name time} {
    variable vdd
    set value [value_at $name $time]
    if {$value < 0.1 * $vdd} {
        return 0
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    return x
}

# the outputs' differential currents, (i0 - i180) / 2 and (i90 - i270) / 2, as one amplitude
proc seqcheck::amplitude_at {time} {
    expr {hypot([value_at d0 $time], [value_at d90 $time])}
}

# largest less smallest value of a signal inside [start, stop]
proc seqcheck::swing {name start stop} {
    variable trace
    set times [dict get $trace time]
    set values [dict get $trace $name]
    set low [value_at $name $start]
    set high $low
    foreach value [concat [value_at $name $stop] [lrange $values \
            [expr {[lsearch -sorted -real -bisect $times $start] + 1}] [lsearch -sorted -real -bisect $times $stop]]] {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    expr {$high - $low}
}

proc seqcheck::outputs_at {time} {
    return "[level ready $time][level run $time][level bias_en $time]"
}

proc seqcheck::state_name {code} {
    variable states
    if {[dict exists $states $code]} {
        return [dict get $states $code]
    }
    return "illegal $code"
}

# crossings of a signal inside (start, stop]
proc seqcheck::crossings_between {name start stop} {
    variable edges
    set found {}
    foreach crossing [dict get $edges $name] {
        set time [lindex $crossing 0]
        if {$time > $stop} {
            break
        }
        if {$time > $start} {
            lappend found $crossing
        }
    }
    return $found
}

# amp_ok as the sequencer samples it on a clock edge: 0, 1, or ? within the guard of a crossing
proc seqcheck::sample {time} {
    variable guard
    if {[llength [crossings_between amp_ok [expr {$time - $guard}] [expr {$time + $guard}]]] > 0} {
        return ?
    }
    variable vdd
    expr {[value_at amp_ok $time] >= 0.5 * $vdd}
}

# 1 if every sample in the filter window equals the value, 0 if one differs, ? otherwise
proc seqcheck::window {samples edge value} {
    variable filter_clocks
    variable sync_clocks
    set result 1
    for {set j [expr {$edge - $sync_clocks - $filter_clocks + 1}]} {$j <= $edge - $sync_clocks} {incr j} {
        set sample [expr {[dict exists $samples $j] ? [dict get $samples $j] : 0}]
        if {$sample eq "?"} {
            set result ?
        } elseif {$sample != $value} {
            return 0
        }
    }
    return $result
}

proc seqcheck::note_fail {time what} {
    variable failures
    variable notes
    incr failures
    lappend notes [format "fail at %.4f us: %s" [expr {$time * 1e6}] $what]
}

proc seqcheck::note_pass {kind} {
    variable passed
    dict incr passed $kind
}

proc seqcheck::cover {scenario} {
    variable covered
    dict incr covered $scenario
}

proc seqcheck::load {path} {
    variable signals
    variable trace
    variable edges
    variable vdd

    set table [oscmeas::read_table $path]
    set trace [dict create time [oscmeas::column $table time]]
    foreach name $signals {
        dict set trace $name [oscmeas::column $table $name]
    }
    set times [dict get $trace time]
    set edges [dict create]
    foreach name $signals {
        if {$name ni {d0 d90}} {
            dict set edges $name [crossings $times [dict get $trace $name] [expr {0.5 * $vdd}]]
        }
    }
}

# power-down asserted: every output low at once, before the next clock edge
proc seqcheck::pd_asserted {time state nextEdge} {
    variable outputs
    variable pd_to_output
    variable worst_pd_delay
    variable pd_state
    variable mode

    set mode down
    set name [string tolower [lindex [state_name $state] 0]]
    if {$name in {off bias run ready}} {
        cover pd_in_$name
    }
    set pd_state $name
    set bad {}
    foreach output $outputs position {2 1 0} {
        if {[string index $state $position] ne "1"} {
            continue
        }
        set falls [crossings_between $output $time [expr {$time + 10 * $pd_to_output}]]
        if {[llength $falls] == 0} {
            lappend bad "$output still high [format %.1f [expr {10 * $pd_to_output * 1e9}]] ns after PD"
            continue
        }
        set delay [expr {[lindex $falls 0 0] - $time}]
        set worst_pd_delay [expr {max($worst_pd_delay, $delay)}]
        if {$delay > $pd_to_output} {
            lappend bad [format "%s low %.2f ns after PD" $output [expr {$delay * 1e9}]]
        }
    }

    # a clock edge inside the allowed delay could clear the outputs as well, so it proves nothing
    if {$nextEdge ne "" && $nextEdge - $time <= $pd_to_output} {
        lappend bad "PD asserted [format %.2f [expr {($nextEdge - $time) * 1e9}]] ns before a clock edge"
    }
    if {[llength $bad] > 0} {
        note_fail $time "pd_async in $name: [join $bad {, }]"
    } else {
        note_pass pd_async
    }
}

# power-down released: outputs stayed low all through, amplitude discharged
proc seqcheck::pd_released {start time} {
    variable outputs
    variable pd_to_output
    variable nominal
    variable held_share
    variable mode
    variable release_index
    variable release_counts
    variable tracked
    variable entry

    set bad {}
    foreach output $outputs {
        if {[llength [crossings_between $output [expr {$start + 10 * $pd_to_output}] $time]] > 0} {
            lappend bad "$output moved in power-down"
        } elseif {[level $output $time] ne "0"} {
            lappend bad "$output not low at release"
        }
    }
    if {[llength $bad] > 0} {
        note_fail $time "pd_hold: [join $bad {, }]"
    } else {
        note_pass pd_hold
    }

    set amplitude [amplitude_at $time]
    if {$amplitude > $held_share * $nominal} {
        note_fail $time [format "pd_discharge: amplitude %.3g uA at release" [expr {$amplitude * 1e6}]]
    } else {
        note_pass pd_discharge
    }

    set mode up
    set tracked 000
    set entry {}

    # the first edge after release, and whether the sequencer may have taken the edge before or
    # after it on the other side of the release
    variable edge_times
    variable guard
    variable release_edge
    set release_index [lsearch -sorted -real -bisect $edge_times $time]
    incr release_index
    set release_counts [list $release_edge]
    set previous [lindex $edge_times $release_index-1]
    set next [lindex $edge_times $release_index]
    if {$previous ne "" && $time - $previous < $guard} {
        lappend release_counts [expr {$release_edge - 1}]
    }
    if {$next ne "" && $next - $time < $guard} {
        lappend release_counts [expr {$release_edge + 1}]
    }
}

# The BIAS after a timeout must hold the outputs still, at the same currents as the BIAS after
# the last release from power-down, so that the next RUN starts from the same kick.
proc seqcheck::kick_check {k time held} {
    variable kick_reference
    variable edge_times
    variable bias_clocks
    variable held_share
    variable nominal
    set limit [expr {$held_share * $nominal}]
    set bad {}
    if {$kick_reference eq ""} {
        lappend bad "no BIAS after a release to compare with"
    } else {
        foreach name {d0 d90} now $held then $kick_reference {
            if {abs($now - $then) > $limit} {
                lappend bad [format "%s at %.3g uA against %.3g uA after release" $name [expr {$now * 1e6}] [expr {$then * 1e6}]]
            }
        }
    }
    set start [lindex $edge_times [expr {$k - $bias_clocks / 4}]]
    foreach name {d0 d90} {
        set moved [swing $name $start $time]
        if {$moved > $limit} {
            lappend bad [format "%s swings %.3g uA in the last quarter of BIAS" $name [expr {$moved * 1e6}]]
        }
    }
    if {[llength $bad] > 0} {
        note_fail $time "kick_hold: [join $bad {, }]"
    } else {
        note_pass kick_hold
        cover kick_hold
    }
}

# one rising clock edge with power-down released
proc seqcheck::clock_edge {k time settle previous samples} {
    variable tracked
    variable entry
    variable release_index
    variable release_counts
    variable bias_clocks
    variable run_clocks
    variable filter_clocks
    variable before
    variable clock_to_output
    variable worst_clock_delay
    variable outputs
    variable after_fall
    variable after_timeout
    variable pd_state
    variable nominal
    variable held_share
    variable undefined
    variable kick_reference

    # an output at no logic level counts once for each stretch, and its edges are not judged
    set observed [outputs_at [expr {$time - $before}]]
    set after [outputs_at [expr {$time + $settle}]]
    if {[string first x "$observed$after"] >= 0} {
        if {!$undefined} {
            note_fail $time "outputs at no logic level ($observed before the edge, $after after it, as ready run bias_en)"
        }
        set undefined 1
        return
    }
    set undefined 0

    set moved {}
    if {$previous ne ""} {
        foreach output $outputs {
            if {[llength [crossings_between $output [expr {$previous + $settle}] [expr {$time - $before}]]] > 0} {
                lappend moved $output
            }
        }
    }
    if {[llength $moved] > 0 || $observed ne $tracked} {
        note_fail $time "outputs changed between clock edges ([join $moved {, }]): [state_name $tracked] to [state_name $observed]"
        if {$observed ne $tracked} {
            set tracked $observed
            set entry [expr {$k - 1}]
        }
    }

    # expected states after the edge, and the name of the check that the edge makes
    set n [expr {$entry eq "" ? 0 : $k - $entry}]
    set check {}
    switch -- [state_name $tracked] {
        OFF {
            set count [expr {$k - $release_index + 1}]
            if {$count == [tcl::mathfunc::max {*}$release_counts]} {
                set allowed {001}
                set check release
            } elseif {$count in $release_counts} {
                set allowed {001 000}
                set check release
            } else {
                set allowed {000}
            }
        }
        BIAS {
            if {$n == $bias_clocks} {
                set allowed {011}
                set check bias_count
            } else {
                set allowed {001}
            }
        }
        RUN {
            set stay 011
            if {$n == $run_clocks} {
                set stay 001
            }
            set ready [expr {$n >= $filter_clocks ? [window $samples $k 1] : 0}]
            if {$ready eq "1"} {
                set allowed {111}
                set check ready_rise
            } elseif {$ready eq "?"} {
                set allowed [list 111 $stay]
                set check ready_rise
            } else {
                set allowed [list $stay]
                if {$stay eq "001"} {
                    set check timeout
                }
            }
        }
        READY {
            set low [expr {$n >= $filter_clocks ? [window $samples $k 0] : 0}]
            if {$low eq "1"} {
                set allowed {011}
                set check ready_fall
            } elseif {$low eq "?"} {
                set allowed {011 111}
                set check ready_fall
            } else {
                set allowed {111}
            }
        }
        default {
            set allowed {}
        }
    }


    # every change lands within the clock-to-output time of this edge
    if {$after ne $tracked} {
        foreach output $outputs position {2 1 0} {
            if {[string index $after $position] eq [string index $tracked $position]} {
                continue
            }
            set moves [crossings_between $output [expr {$time - $before}] [expr {$time + $settle}]]
            if {[llength $moves] == 0} {
                note_fail $time "clock_to_output: $output changed with no crossing near the edge"
                continue
            }
            set delay [expr {[lindex $moves 0 0] - $time}]
            set worst_clock_delay [expr {max($worst_clock_delay, $delay)}]
            if {$delay <= 0 || $delay > $clock_to_output} {
                note_fail $time [format "clock_to_output: %s moved %.2f ns from the edge" $output [expr {$delay * 1e9}]]
            }
        }
    }

    set from [state_name $tracked]
    set to [state_name $after]
    if {$after ni $allowed} {
        if {[llength $allowed] == 0} {
            note_fail $time "illegal state $from"
        } elseif {$check ne "" && $after eq $tracked} {
            note_fail $time "$check: no change from $from on this edge (edge $n of the state)"
        } else {
            note_fail $time "unexpected $from to $to on edge $n of the state"
        }
    } elseif {$check ne "" && ($after ne $tracked || [llength $allowed] == 1)} {
        note_pass $check
        switch -- $check {
            release {
                cover release
                if {$pd_state ne "" && $pd_state ne "none"} {
                    cover restart_after_$pd_state
                }
            }
            bias_count {
                cover bias_count
                set held [list [value_at d0 $time] [value_at d90 $time]]
                if {$after_timeout} {
                    cover bias_after_timeout
                    kick_check $k $time $held
                } else {
                    set kick_reference $held
                }
            }
            ready_rise {
                cover ready_rise
                if {$after_fall} {
                    cover ready_regain
                }
                if {$after_timeout} {
                    cover ready_after_timeout
                }
                set after_fall 0
                set after_timeout 0
            }
            ready_fall {
                cover ready_fall
                set after_fall 1
            }
            timeout {
                cover timeout
                set after_timeout 1
            }
        }
    }

    if {$after ne $tracked} {
        set tracked $after
        set entry $k
    }
}

proc seqcheck::check {path vdd_value required} {
    variable vdd $vdd_value
    variable failures 0
    variable notes {}
    variable passed [dict create]
    variable covered [dict create]
    variable worst_pd_delay 0.0
    variable worst_clock_delay 0.0
    variable mode
    variable tracked 000
    variable entry {}
    variable pd_state none
    variable after_fall 0
    variable after_timeout 0
    variable release_index {}
    variable release_counts {}
    variable undefined 0
    variable kick_reference {}
    variable edges
    variable scenarios
    variable edge_times
    variable trace

    load $path
    set times [dict get $trace time]
    set start [lindex $times 0]
    set end [lindex $times end]
    if {[value_at pd $start] < 0.5 * $vdd} {
        fail "$path: the record must start in power-down"
    }
    set mode down

    set edge_times {}
    foreach crossing [dict get $edges clk] {
        if {[lindex $crossing 1] == 1} {
            lappend edge_times [lindex $crossing 0]
        }
    }
    if {[llength $edge_times] < 2} {
        fail "$path: no clock"
    }

    # events in time order: clock edges and power-down crossings
    set events {}
    foreach time $edge_times {
        lappend events [list $time edge]
    }
    foreach crossing [dict get $edges pd] {
        lappend events [list [lindex $crossing 0] [expr {[lindex $crossing 1] ? "pd_rise" : "pd_fall"}]]
    }
    set events [lsort -real -index 0 $events]

    set samples [dict create]
    set previous {}
    set k 0
    set pd_start $start
    set count [llength $events]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $events $index] time kind
        switch -- $kind {
            pd_rise {
                set next [lsearch -inline -index 1 -start [expr {$index + 1}] $events edge]
                set nextEdge [expr {$next eq "" ? "" : [lindex $next 0]}]
                pd_asserted $time $tracked $nextEdge
                set pd_start $time
            }
            pd_fall {
                pd_released $pd_start $time
            }
            edge {
                set edge_index $k
                incr k

                # outputs are read a fifth of a period after the edge
                if {$edge_index + 1 < [llength $edge_times]} {
                    set settle [expr {0.2 * ([lindex $edge_times $edge_index+1] - $time)}]
                } else {
                    set settle [expr {0.2 * ($time - [lindex $edge_times $edge_index-1])}]
                }
                if {$time + $settle > $end || $mode eq "down"} {
                    set previous {}
                    continue
                }

                # power-down asserted in the settling time of this edge is judged by the power-down checks alone
                if {[llength [crossings_between pd $time [expr {$time + $settle}]]] > 0} {
                    set previous {}
                    continue
                }
                dict set samples $edge_index [sample $time]
                clock_edge $edge_index $time $settle $previous $samples
                set previous $time
            }
        }
    }

    foreach scenario $required {
        if {$scenario ni $scenarios} {
            fail "unknown scenario '$scenario'"
        }
        if {![dict exists $covered $scenario]} {
            note_fail $end "scenario not reached: $scenario"
        }
    }

    set figures [dict create failures $failures]
    set total 0
    dict for {kind number} $passed {
        incr total $number
    }
    dict set figures checks_passed $total
    dict set figures pd_delay_ns [expr {$worst_pd_delay * 1e9}]
    dict set figures clock_to_output_ns [expr {$worst_clock_delay * 1e9}]
    foreach scenario $scenarios {
        dict set figures covered_$scenario [expr {[dict exists $covered $scenario] ? [dict get $covered $scenario] : 0}]
    }
    return [list $figures $notes]
}

proc seqcheck::usage {} {
    fail "usage: seqcheck.tcl FILE --vdd V \[--require all|none|SCENARIO,...\]"
}

proc seqcheck::main {arguments} {
    variable scenarios
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        usage
    }
    set path [lindex $arguments 0]
    set options [dict create --require all]
    foreach {name value} [lrange $arguments 1 end] {
        if {$name ni {--vdd --require}} {
            usage
        }
        dict set options $name $value
    }
    if {![dict exists $options --vdd]} {
        usage
    }
    set vdd [dict get $options --vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "--vdd needs a supply in volts, got '$vdd'"
    }
    set required [dict get $options --require]
    if {$required eq "all"} {
        set required $scenarios
    } elseif {$required eq "none"} {
        set required {}
    } else {
        set required [split $required ,]
    }

    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [check $path $vdd $required] figures notes
    foreach note $notes {
        puts stderr "seqcheck: $note"
    }
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seqcheck::main $::argv} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ni {SEQCHECK OSCMEAS}} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "seqcheck: $message"
        exit 1
    }
}
