#!/usr/bin/env tclsh
# Figures that the model bench reads from block runs, and the fits that turn them into model parameters.

package require Tcl 8.6

namespace eval modelfit {}

proc modelfit::fail {message} {
    return -code error -errorcode MODELFIT $message
}

# "name = number" lines of an ngspice log; the last value of each name counts
proc modelfit::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$name is not a number: '$value'"
        }
        dict set found [string tolower $name] [expr {double($value)}]
    }
    return $found
}

proc modelfit::require {values names context} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$context: no value of $name"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# ln y = c0 + c1 L + c2 L^2 with L = ln(x / ref), least squares; returns {c0 c1 c2}
proc modelfit::log_quadratic {xs ys ref} {
    if {[llength $xs] != [llength $ys]} {
        fail "[llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength [lsort -unique -real $xs]] < 3} {
        fail "a quadratic needs three distinct points, got [llength $xs]"
    }
    set rows {}
    foreach x $xs y $ys {
        if {$x <= 0 || $y <= 0} {
            fail "log fit of a value that is not positive ($x, $y)"
        }
        set l [expr {log($x / $ref)}]
        lappend rows [list 1.0 $l [expr {$l * $l}] [expr {log($y)}]]
    }
    return [least_squares $rows 3]
}

# slope of ln y against ln x, least squares
proc modelfit::log_slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength [lsort -unique -real $xs]] < 2} {
        fail "a slope needs two distinct points of equal count"
    }
    set rows {}
    foreach x $xs y $ys {
        if {$x <= 0 || $y <= 0} {
            fail "log fit of a value that is not positive ($x, $y)"
        }
        lappend rows [list 1.0 [expr {log($x)}] [expr {log($y)}]]
    }
    return [lindex [least_squares $rows 2] 1]
}

# normal equations, solved by Gaussian elimination with partial pivoting
proc modelfit::least_squares {rows count} {
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$count) [expr {$m($i,$count) + [lindex $row $i] * [lindex $row $count]}]
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-12} {
            fail "the fit is singular"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $count} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set result {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$count)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $m($i,$j) * $c($j)}]
        }
        set c($i) [expr {$sum / $m($i,$i)}]
        set result [linsert $result 0 $c($i)]
    }
    return $result
}

# One section's excess pole and gm RK from its phase lag and gain at one frequency, where u is that
# frequency times 2 pi Rn C and g the n-to-p gain. The allpass (1 - g + ju) / (1 + ju) is taken with the
# measured g, so that a gain off two is not read as excess phase. Returns {pole gmrk}, the pole over
# 1/(2 pi Rn C).
proc modelfit::section_pole {u g phase_deg gain} {
    foreach {name value} [list u $u g $g phase $phase_deg gain $gain] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$name is not a number: '$value'"
        }
    }
    if {$u <= 0 || $g <= 0 || $gain <= 0} {
        fail "u, g and the gain must be positive, got $u, $g and $gain"
    }
    set pi [expr {acos(-1)}]
    set allpass_deg [expr {(atan2($u, 1 - $g) - atan($u)) * 180 / $pi}]
    set excess [expr {$allpass_deg - $phase_deg}]
    if {$excess <= 0 || $excess >= 89} {
        fail [format "excess phase of %.3g degrees, outside what one pole gives" $excess]
    }
    set radians [expr {$excess * $pi / 180}]
    set magnitude [expr {sqrt(($u * $u + ($g - 1) ** 2) / ($u * $u + 1))}]
    return [list [expr {$u / tan($radians)}] [expr {$gain / cos($radians) / $magnitude}]]
}

# the model's frequency against the transistors', in % of the transistors'
proc modelfit::error_pct {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors]} {
        fail "frequencies must be numbers, got '$model' and '$transistors'"
    }
    if {$model <= 0 || $transistors <= 0} {
        fail "frequencies must be positive, got $model and $transistors"
    }
    return [expr {abs($model / $transistors - 1.0) * 100.0}]
}
