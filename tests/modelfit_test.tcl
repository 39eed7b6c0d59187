#!/usr/bin/env tclsh
# Checks tools/modelfit.tcl against inputs with known answers and against garbled inputs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelfit.tcl]

set passed 0
set failed 0

proc near {label value low high} {
    global passed failed
    if {[string is double -strict $value] && $value >= $low && $value <= $high} {
        incr passed
        puts "pass $label"
    } else {
        incr failed
        puts "FAIL $label: $value, expected $low..$high"
    }
}

proc fails {label script pattern} {
    global passed failed
    set status [catch {uplevel #0 $script} message options]
    if {$status == 1 && [dict get $options -errorcode] eq "MODELFIT" && [regexp -nocase -- $pattern $message]} {
        incr passed
        puts "pass $label"
    } else {
        incr failed
        puts "FAIL $label: status $status, '$message'"
    }
}

proc case {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# figures of a log written by ngspice
set figures [modelfit::values [case model_core.log]]
near "log: rn1 read" [dict get $figures rn1_kohm] 9.6029 9.6030
near "log: excess2 read" [dict get $figures excess2_deg] 26.869 26.870
near "log: a meas line with its interval is not a figure" [dict exists $figures amp] 0 0
near "log: the last of two values counts" [dict get $figures loop_gain] 1.0612 1.0613
fails "log: nan fails" {modelfit::values [case model_core_nan.log]} {not a number}
fails "log: a missing figure fails" {modelfit::require [modelfit::values [case model_core.log]] {rn1_kohm gmrk9} core} {no value of gmrk9}

# Rn = 6 kOhm (8 uA / IB1)^1.2 exp(0.05 L^2): slope -1.2 and curvature 0.05, in either order
set xs {2e-6 4e-6 8e-6 16e-6}
set ys {}
foreach x $xs {
    set l [expr {log($x / 8e-6)}]
    lappend ys [expr {6e3 * exp(-1.2 * $l + 0.05 * $l * $l)}]
}
lassign [modelfit::log_quadratic $xs $ys 8e-6] c0 c1 c2
near "quadratic: value at the reference" [expr {exp($c0)}] 5999.99 6000.01
near "quadratic: slope" $c1 -1.2001 -1.1999
near "quadratic: curvature" $c2 0.0499 0.0501
lassign [modelfit::log_quadratic [lreverse $xs] [lreverse $ys] 8e-6] c0 c1 c2
near "quadratic: points in reverse order, slope" $c1 -1.2001 -1.1999
near "quadratic: points in reverse order, curvature" $c2 0.0499 0.0501
fails "quadratic: two points fail" {modelfit::log_quadratic {2e-6 4e-6} {1 2} 8e-6} {three distinct}
fails "quadratic: a repeated point is not a third" {modelfit::log_quadratic {2e-6 4e-6 4e-6} {1 2 2} 8e-6} {three distinct}
fails "quadratic: a negative value fails" {modelfit::log_quadratic {2e-6 4e-6 8e-6} {1 -2 3} 8e-6} {not positive}
fails "quadratic: unequal counts fail" {modelfit::log_quadratic {2e-6 4e-6 8e-6} {1 2} 8e-6} {abscissae}

# a tail exponent of -0.7, rising and falling
near "slope: falling law" [modelfit::log_slope {6e-6 8.6e-6 11.1e-6} \
    [list [expr {0.4 * 6 ** -0.7}] [expr {0.4 * 8.6 ** -0.7}] [expr {0.4 * 11.1 ** -0.7}]]] -0.7001 -0.6999
near "slope: rising law, reverse order" [modelfit::log_slope {11.1e-6 6e-6} \
    [list [expr {11.1 ** 0.5}] [expr {6 ** 0.5}]]] 0.4999 0.5001
fails "slope: one point fails" {modelfit::log_slope {6e-6} {1}} {two distinct}

# a section with its pole at 3 times 1/(2 pi Rn C) and gm RK 1.1, read at u = 0.78
proc section_case {u g pole gmrk} {
    set allpass [expr {atan2($u, 1 - $g) - atan($u)}]
    set lag [expr {atan($u / $pole)}]
    set magnitude [expr {sqrt(($u * $u + ($g - 1) ** 2) / ($u * $u + 1))}]
    return [list [expr {($allpass - $lag) * 180 / acos(-1)}] [expr {$gmrk * $magnitude * cos($lag)}]]
}
lassign [section_case 0.78 2.0 3.0 1.1] phase gain
lassign [modelfit::section_pole 0.78 2.0 $phase $gain] pole gmrk
near "section: pole" $pole 2.9999 3.0001
near "section: gm RK" $gmrk 1.0999 1.1001
lassign [section_case 1.3 2.0 0.8 0.9] phase gain
lassign [modelfit::section_pole 1.3 2.0 $phase $gain] pole gmrk
near "section: pole below the corner" $pole 0.7999 0.8001
near "section: gm RK below one" $gmrk 0.8999 0.9001

# a gain of 1.8 moves the allpass's own phase by 6 degrees at u = 0.78, which is not excess phase
lassign [section_case 0.78 1.8 3.0 1.1] phase gain
lassign [modelfit::section_pole 0.78 1.8 $phase $gain] pole gmrk
near "section: pole with a gain of 1.8" $pole 2.9999 3.0001
near "section: gm RK with a gain of 1.8" $gmrk 1.0999 1.1001
fails "section: a phase ahead of the allpass fails" {modelfit::section_pole 0.78 2.0 110 1.0} {excess phase}
fails "section: zero u fails" {modelfit::section_pole 0 2.0 90 1.0} {positive}
fails "section: garbled phase fails" {modelfit::section_pole 0.78 2.0 nan 1.0} {not a number}

# frequency error in % of the transistors', either side
near "error: model 3% high" [modelfit::error_pct 1.03 1.0] 2.9999 3.0001
near "error: model 3% low" [modelfit::error_pct 0.97 1.0] 2.9999 3.0001
near "error: not halved or doubled" [modelfit::error_pct 1.0 0.5] 99.999 100.001
fails "error: zero frequency fails" {modelfit::error_pct 1.0 0} {positive}
fails "error: garbled frequency fails" {modelfit::error_pct 1.0 abc} {numbers}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
