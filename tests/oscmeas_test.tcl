#!/usr/bin/env tclsh
# Runs tools/oscmeas.tcl on the records in tests/cases and checks each figure
# against the answer the record was built with. Regenerate the records with
# tclsh tests/cases/make_cases.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools oscmeas.tcl]
set cases [file join $root tests cases]
unset -nocomplain env(SIGNOFF_DIR)
cd $root

proc run {arguments} {
    global tool
    set status [catch {exec [info nameofexecutable] $tool {*}$arguments 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list 1 $output]
    }
    return [list $status $output]
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Each check is one of:
#   NAME LOW HIGH   the figure lies in [LOW, HIGH]
#   absent NAME     the figure is not printed
#   fails PATTERN   the command exits non-zero, prints no figure and its
#                   message matches PATTERN
proc check {label arguments checks} {
    global passed failed
    lassign [run $arguments] status output
    set problems {}
    if {[lindex $checks 0] eq "fails"} {
        if {!$status} {
            lappend problems "exited 0"
        }
        if {[regexp -line {^\w+ = } $output]} {
            lappend problems "printed a figure"
        }
        if {![regexp -nocase -- [lindex $checks 1] $output]} {
            lappend problems "message does not match '[lindex $checks 1]'"
        }
    } elseif {$status} {
        lappend problems "exited non-zero"
    } elseif {[catch {figures $output} values]} {
        lappend problems $values
    } else {
        foreach {name low high} $checks {
            if {$name eq "absent"} {
                if {[dict exists $values $low]} {
                    lappend problems "$low is printed"
                }
                set name {}
                continue
            }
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

proc case {name} {
    global cases
    file join $cases $name
}

set passed 0
set failed 0

# spectrum
check "pure set at 1 MHz" [list spectrum [case pure.txt]] {
    freq_mhz 0.9995 1.0005
    amplitude_error_pct 0 0.01
    thd_dbc -300 -60
    phase_error_deg 0 0.01
    idd_ma 0.3495 0.3505
    amp0_ua 9.999 10.001
    amp270_ua 9.999 10.001
}
check "pure set at 1.25 MHz, no idd column" [list spectrum [case pure_1m25.txt]] {
    freq_mhz 1.2495 1.2505
    amplitude_error_pct 0 0.01
    phase_error_deg 0 0.01
    absent idd_ma {}
}
check "record written by ngspice" [list spectrum [case ngspice_quad.txt]] {
    freq_mhz 0.9995 1.0005
    amplitude_error_pct 0 0.3
    phase_error_deg 0 0.05
    idd_ma 0.3595 0.3605
}
check "amplitude, worse output first" [list spectrum [case amp_first.txt]] {
    amplitude_error_pct 19.9 20.1
    amp0_ua 7.99 8.01
    amp270_ua 10.99 11.01
}
check "amplitude, worse output last" [list spectrum [case amp_last.txt]] {
    amplitude_error_pct 19.9 20.1
    amp0_ua 10.99 11.01
    amp270_ua 11.99 12.01
}
check "third harmonic, worse output first" [list spectrum [case thd_first.txt]] {
    thd_dbc -35.5 -34.5
    thd0_dbc -35.5 -34.5
    thd270_dbc -45.5 -44.5
    amplitude_error_pct 0 0.01
}
check "third harmonic, worse output last" [list spectrum [case thd_last.txt]] {
    thd_dbc -35.5 -34.5
    thd0_dbc -45.5 -44.5
    thd90_dbc -300 -60
    thd270_dbc -35.5 -34.5
}
check "phase, worse pair first" [list spectrum [case phase_first.txt]] {
    phase_error_deg 1.98 2.02
}
check "phase, worse pair last" [list spectrum [case phase_last.txt]] {
    phase_error_deg 1.98 2.02
}
check "phase, OUT90 leading OUT0" [list spectrum [case order_swapped.txt]] {
    phase_error_deg 179 180
}
check "relative name without SIGNOFF_DIR" [list spectrum pure.txt] {fails "no such file"}
set env(SIGNOFF_DIR) $cases
check "relative name found in SIGNOFF_DIR" [list spectrum pure.txt] {
    amplitude_error_pct 0 0.01
}
unset env(SIGNOFF_DIR)

# settling: the earlier window over the later one, 40 us apart at 2000/s
# growing gives 1.028/1.068, decaying 0.972/0.932
check "settled set" [list quadrature [case settled.txt]] {
    settling_pct 0 0.01
    amplitude_error_pct 0 0.01
    phase_error_deg 0 0.01
}
check "settling, faster output first" [list quadrature [case settle_first.txt]] {
    settling_pct 3.70 3.79
}
check "settling, faster output last and decaying" [list quadrature [case settle_last.txt]] {
    settling_pct 4.24 4.34
}
check "settling needs twice the cycles" [list quadrature [case pure.txt]] {fails "40 needed"}
check "settling missing column" [list quadrature [case missing_column.txt]] {fails "no column 'i180'"}

# wake-up: i0 or i270 ramps over 15 us, the others over 8 us, and the
# one-cycle envelope reaches 9 uA half a cycle after the ramp does
check "wake-up, slower output first" [list wakeup [case wake_first.txt] --release 4e-6 --cycles 10] {
    t_wake_us 13.95 14.05
    t_ready_us 17.95 18.01
    wake_peak_ua 39.99 40.01
    ready_outside_us 0 0
}
check "wake-up, slower output last" [list wakeup [case wake_last.txt] --release 4e-6 --cycles 10] {
    t_wake_us 13.95 14.05
    wake_peak_ua 39.99 40.01
    ready_outside_us 0 0
}
check "wake-up, release taken from pd" [list wakeup [case wake_first.txt] --cycles 10] {
    t_wake_us 13.96 14.01
}

# READY while one output overshoots to 14 uA: its envelope leaves 11 uA
# 13 us after the release (first output) or 13.25 us (last output), and
# READY rises at 12 us
check "READY outside the window, first output" [list wakeup [case ready_first.txt] --cycles 10] {
    t_ready_us 11.95 12.0
    wake_peak_ua 13.99 14.01
    ready_outside_us 0.97 1.05
    t_wake_us 12.95 13.05
}
check "READY outside the window, last output" [list wakeup [case ready_last.txt] --cycles 10] {
    wake_peak_ua 13.99 14.01
    ready_outside_us 1.22 1.30
    t_wake_us 13.20 13.30
}
check "wake-up without a ready column" [list wakeup [case wake_no_ready.txt] --cycles 10] {fails "no ready column"}
check "READY never rises" [list wakeup [case wake_ready_never.txt] --cycles 10] {fails "never rises"}
check "READY high at the release" [list wakeup [case wake_ready_early.txt] --cycles 10] {fails "already high"}

# a second wake-up scaled per output against the first, 6 us after each
# release; the worst output is 3% off, first or last and up or down
check "second wake-up, worse output first" [list rewake [case rewake_first.txt] --delay 6e-6 --cycles 10] {
    rewake_diff_pct 2.99 3.01
    pd_gap_us 29.99 30.01
}
check "second wake-up, worse output last" [list rewake [case rewake_last.txt] --delay 6e-6 --cycles 10] {
    rewake_diff_pct 2.99 3.01
}
check "one wake-up only" [list rewake [case rewake_single.txt] --delay 6e-6 --cycles 10] {fails "2 needed"}
check "delay past the record" [list rewake [case rewake_first.txt] --delay 25e-6 --cycles 10] {fails "record ends"}
check "rewake without a delay" [list rewake [case rewake_first.txt]] {fails "usage"}
check "rewake missing column" [list rewake [case missing_column.txt] --delay 6e-6] {fails "no column 'i180'"}

# step: the underlying envelope overshoots by 16.3%, and the one-cycle
# window lowers the peak by about 1.5% of that
check "step up" [list overshoot [case step_up.txt] --step 5e-6 --cycles 10] {
    overshoot_pct 15.8 16.4
    amp_initial_ua 9.99 10.01
    amp_final_ua 10.49 10.51
}
check "step down" [list overshoot [case step_down.txt] --step 5e-6 --cycles 10] {
    overshoot_pct 15.8 16.4
    amp_initial_ua 10.49 10.51
    amp_final_ua 9.99 10.01
}

# four steps up, down, up, down: the worst (16.3%) first, then last; each step's
# own figure is printed under its number
check "steps, worst first" [list overshoot [case steps_worst_first.txt] --step 5e-6,30e-6,55e-6,80e-6 --cycles 10] {
    overshoot_pct 15.8 16.4
    overshoot_1_pct 15.8 16.4
    overshoot_2_pct 4.3 4.7
    overshoot_3_pct 4.3 4.7
    overshoot_4_pct 9.2 9.6
    amp_initial_2_ua 10.49 10.51
    amp_final_2_ua 9.99 10.01
}
check "steps, worst last" [list overshoot [case steps_worst_last.txt] --step 5e-6,30e-6,55e-6,80e-6 --cycles 10] {
    overshoot_pct 15.8 16.4
    overshoot_1_pct 4.3 4.7
    overshoot_2_pct 9.2 9.6
    overshoot_4_pct 15.8 16.4
    amp_initial_4_ua 10.49 10.51
    amp_final_4_ua 9.99 10.01
}
check "steps out of order" [list overshoot [case steps_worst_first.txt] --step 30e-6,5e-6 --cycles 10] {fails "must rise"}
check "steps too close" [list overshoot [case steps_worst_first.txt] --step 5e-6,10e-6 --cycles 10] {fails "falls inside"}
check "steps garbled" [list overshoot [case steps_worst_first.txt] --step 5e-6,early --cycles 10] {fails "needs times"}
check "several steps for another command" [list spectrum [case steps_worst_first.txt] --step 5e-6,30e-6] {fails "usage"}

# pin DC: 3, 2, 1 and 0.5 uA with alternating signs at 1.03 MHz, where a mean
# over the whole record instead of whole cycles is 0.06 to 0.08 uA off
check "pin DC, largest positive first, with nodes" [list pindc [case pindc_positive_first.txt] --nodes s1,s2] {
    dc0_ua 2.995 3.005
    dc90_ua -2.005 -1.995
    dc180_ua 0.995 1.005
    dc270_ua -0.505 -0.495
    pin_dc_ua 2.995 3.005
    s1_v 0.61999 0.62001
    s2_v 0.07999 0.08001
}
check "pin DC, largest positive last" [list pindc [case pindc_positive_last.txt]] {
    dc0_ua -0.505 -0.495
    dc270_ua 2.995 3.005
    pin_dc_ua 2.995 3.005
    absent s1_v {}
}
check "pin DC, largest negative first" [list pindc [case pindc_negative_first.txt]] {
    dc0_ua -3.005 -2.995
    dc90_ua 1.995 2.005
    pin_dc_ua -3.005 -2.995
}
check "pin DC, largest negative last" [list pindc [case pindc_negative_last.txt]] {
    dc180_ua 1.995 2.005
    dc270_ua -3.005 -2.995
    pin_dc_ua -3.005 -2.995
}
check "pin DC, node missing" [list pindc [case pindc_positive_last.txt] --nodes s1,s2] {fails "no column 's1'"}
check "pin DC, output missing" [list pindc [case missing_column.txt]] {fails "no column 'i180'"}
check "pin DC, nan field" [list pindc [case garbled_nan.txt]] {fails "not a number: 'nan'"}
check "pin DC, too short for 20 cycles" [list pindc [case short.txt]] {fails "whole cycles"}
check "pin DC, no oscillation" [list pindc [case flat.txt]] {fails "0 whole cycles"}
check "nodes only with pin DC" [list spectrum [case pure.txt] --nodes s1] {fails "usage"}

# inputs that must fail
check "missing file" [list spectrum [case no_such_record.txt]] {fails "no such file"}
check "empty file" [list spectrum [case empty.txt]] {fails "empty file"}
check "header without data" [list spectrum [case header_only.txt]] {fails "no data"}
check "missing column" [list spectrum [case missing_column.txt]] {fails "no column 'i180'"}
check "garbled field" [list spectrum [case garbled_word.txt]] {fails "not a number: 'overflow'"}
check "truncated line" [list spectrum [case garbled_truncated.txt]] {fails "3 fields"}
check "nan field" [list spectrum [case garbled_nan.txt]] {fails "not a number: 'nan'"}
check "too short for 20 cycles" [list spectrum [case short.txt]] {fails "whole cycles"}
check "too short for the cycles asked" [list spectrum [case pure.txt] --cycles 40] {fails "whole cycles"}
check "no oscillation" [list spectrum [case flat.txt]] {fails "0 whole cycles"}
check "step too coarse" [list spectrum [case coarse.txt]] {fails "too coarse"}
check "negative supply current" [list spectrum [case negative_idd.txt]] {fails "negative"}
check "wake-up not settled before the last cycles" [list wakeup [case wake_first.txt] --release 4e-6] {fails "not settled"}
check "wake-up release after settling" [list wakeup [case wake_first.txt] --release 20e-6 --cycles 10] {fails "already within"}
check "wake-up without release or pd" [list wakeup [case pure.txt]] {fails "no pd column"}
check "wake-up missing column" [list wakeup [case missing_column.txt] --release 4e-6] {fails "no column 'i180'"}
check "no step in the record" [list overshoot [case step_none.txt] --step 5e-6 --cycles 10] {fails "less than 0.5%"}
check "overshoot without a step time" [list overshoot [case step_up.txt]] {fails "usage"}
check "overshoot missing file" [list overshoot [case no_such_record.txt] --step 5e-6] {fails "no such file"}
check "unknown command" [list thd [case pure.txt]] {fails "usage"}
check "cycles not a number" [list spectrum [case pure.txt] --cycles many] {fails "--cycles"}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
