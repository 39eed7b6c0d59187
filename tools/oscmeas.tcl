#!/usr/bin/env tclsh
# Figures of the oscillator benches from the waveforms written by wrdata.

package require Tcl 8.6

namespace eval oscmeas {
    variable outputs {i0 i90 i180 i270}
    variable nominal 10e-6
    variable harmonics 9
    variable band 0.10
    variable pi [expr {acos(-1.0)}]
}

proc oscmeas::fail {message} {
    return -code error -errorcode OSCMEAS $message
}

# waveform file

proc oscmeas::read_table {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # comment lines are allowed only ahead of the header
        if {$names eq ""} {
            if {[string index $line 0] eq "#"} {
                continue
            }
            set names [regexp -all -inline {\S+} $line]
            if {[lindex $names 0] ne "time"} {
                fail "$path:$lineno: the header must start with time, found '[lindex $names 0]'"
            }
            set width [llength $names]
            for {set column 0} {$column < $width} {incr column} {
                set data($column) {}
            }
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path:$lineno: [llength $fields] fields where the header has $width"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                fail "$path:$lineno: not a number: '$field'"
            }
            lappend data($column) [expr {double($field)}]
            incr column
        }
        incr rows
    }

    if {$names eq ""} {
        fail "$path: empty file"
    }
    if {$rows < 2} {
        fail "$path: no data under the header"
    }

    set previous -Inf
    foreach time $data(0) {
        if {$time <= $previous} {
            fail "$path: time does not increase at $time s"
        }
        set previous $time
    }

    set columns [dict create]
    set column 0
    foreach name $names {
        dict lappend columns $name $data($column)
        incr column
    }
    return [dict create path $path columns $columns]
}

proc oscmeas::has_column {table name} {
    dict exists $table columns $name
}

proc oscmeas::column {table name} {
    if {![dict exists $table columns $name]} {
        fail "[dict get $table path]: no column '$name'"
    }
    set found [dict get $table columns $name]
    if {[llength $found] > 1 && $name ne "time"} {
        fail "[dict get $table path]: column '$name' appears [llength $found] times"
    }
    return [lindex $found 0]
}

# cycles and window

proc oscmeas::rising_crossings {times values} {
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }

    # the hysteresis keeps a ripple near zero from counting as a cycle
    set hysteresis [expr {0.05 * $peak}]
    set armed 0
    set crossings {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value < -$hysteresis} {
            set armed 1
        }
        if {$armed && $lastValue < 0 && $value >= 0} {
            lappend crossings [expr {$lastTime - $lastValue * ($time - $lastTime) / ($value - $lastValue)}]
            set armed 0
        }
        set lastTime $time
        set lastValue $value
    }
    return $crossings
}

proc oscmeas::last_cycles {table cycles} {
    variable harmonics
    set times [column $table time]
    set difference {}
    foreach a [column $table i0] b [column $table i180] {
        lappend difference [expr {$a - $b}]
    }

    set crossings [rising_crossings $times $difference]
    set found [expr {[llength $crossings] - 1}]
    if {$found < $cycles} {
        fail "[dict get $table path]: [expr {max($found, 0)}] whole cycles of i0 - i180, $cycles needed"
    }
    set start [lindex $crossings end-$cycles]
    set stop [lindex $crossings end]
    set frequency [expr {$cycles / ($stop - $start)}]

    set samples 0
    foreach time $times {
        if {$time >= $start && $time <= $stop} {
            incr samples
        }
    }
    if {$samples < $cycles * (2 * $harmonics + 2)} {
        fail "[dict get $table path]: $samples samples over $cycles cycles is too coarse for harmonic $harmonics"
    }
    return [list $frequency $start $stop]
}

# the samples inside [start, stop], with both ends interpolated
proc oscmeas::window {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        fail "window $start..$stop s lies outside the record"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $stop]
    set windowTimes [list $start]
    set windowValues [list [interpolate $times $values $first $start]]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $start && $time < $stop} {
            lappend windowTimes $time
            lappend windowValues [lindex $values $index]
        }
    }
    lappend windowTimes $stop
    lappend windowValues [interpolate $times $values $last $stop]
    return [list $windowTimes $windowValues]
}

proc oscmeas::interpolate {times values index time} {
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$index + 1 >= [llength $times]} {
        return $v0
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc oscmeas::mean {times values start stop} {
    lassign [window $times $values $start $stop] windowTimes windowValues
    set sum 0.0
    foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] \
            v0 [lrange $windowValues 0 end-1] v1 [lrange $windowValues 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    expr {$sum / ($stop - $start)}
}

# Fourier projection of one output over whole cycles. Returns a list of
# {amplitude phase_deg} for harmonics 1..count, with x = A cos(k w t + phase)
# and t taken from the window start.
proc oscmeas::fourier {times values start stop frequency count} {
    variable pi
    lassign [window $times $values $start $stop] windowTimes windowValues
    set omega [expr {2.0 * $pi * $frequency}]
    set span [expr {$stop - $start}]

    for {set k 0} {$k <= $count} {incr k} {
        set xc($k) 0.0
        set xs($k) 0.0
        set kc($k) 0.0
        set ks($k) 0.0
    }
    set previous {}
    foreach time $windowTimes value $windowValues {
        set theta [expr {$omega * ($time - $start)}]
        if {$previous ne ""} {
            lassign $previous lastTime lastValue lastTheta
            set half [expr {0.5 * ($time - $lastTime)}]
            for {set k 0} {$k <= $count} {incr k} {
                set c0 [expr {cos($k * $lastTheta)}]
                set s0 [expr {sin($k * $lastTheta)}]
                set c1 [expr {cos($k * $theta)}]
                set s1 [expr {sin($k * $theta)}]
                set xc($k) [expr {$xc($k) + $half * ($lastValue * $c0 + $value * $c1)}]
                set xs($k) [expr {$xs($k) + $half * ($lastValue * $s0 + $value * $s1)}]
                set kc($k) [expr {$kc($k) + $half * ($c0 + $c1)}]
                set ks($k) [expr {$ks($k) + $half * ($s0 + $s1)}]
            }
        }
        set previous [list $time $value $theta]
    }

    # the window mean is removed so that a small error in the cycle length
    # does not leak the 30 uA bias into the harmonics
    set dc [expr {$xc(0) / $span}]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set c [expr {2.0 * ($xc($k) - $dc * $kc($k)) / $span}]
        set s [expr {2.0 * ($xs($k) - $dc * $ks($k)) / $span}]
        lappend result [list [expr {hypot($c, $s)}] [expr {atan2(-$s, $c) * 180.0 / $pi}]]
    }
    return $result
}

proc oscmeas::wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# spectrum figures

proc oscmeas::spectrum {table {cycles 20}} {
    variable outputs
    variable nominal
    variable harmonics

    set times [column $table time]
    foreach name $outputs {
        column $table $name
    }
    lassign [last_cycles $table $cycles] frequency start stop

    set outputFigures [dict create]
    set worstError 0.0
    set worstThd -Inf
    foreach name $outputs {
        set lines [fourier $times [column $table $name] $start $stop $frequency $harmonics]
        lassign [lindex $lines 0] amplitude phase($name)
        if {$amplitude <= 0.0} {
            fail "[dict get $table path]: $name has no fundamental"
        }
        set power 0.0
        foreach line [lrange $lines 1 end] {
            set power [expr {$power + [lindex $line 0] ** 2}]
        }

        # a clean record has no harmonics at all; -200 dBc stands for none
        set thd [expr {10.0 * log10(max($power / $amplitude ** 2, 1e-20))}]
        set error [expr {abs($amplitude / $nominal - 1.0) * 100.0}]
        set worstError [expr {max($worstError, $error)}]
        set worstThd [expr {max($worstThd, $thd)}]
        set suffix [string range $name 1 end]
        dict set outputFigures amp${suffix}_ua [expr {$amplitude * 1e6}]
        dict set outputFigures thd${suffix}_dbc $thd
    }
    set figures [dict create \
        freq_mhz [expr {$frequency / 1e6}] \
        amplitude_error_pct $worstError \
        thd_dbc $worstThd]

    # each output lags the one before it by 90 degrees
    set worstPhase 0.0
    foreach leading $outputs lagging [concat [lrange $outputs 1 end] [lindex $outputs 0]] {
        set lag [wrap_degrees [expr {$phase($leading) - $phase($lagging)}]]
        set worstPhase [expr {max($worstPhase, abs([wrap_degrees [expr {$lag - 90.0}]]))}]
    }
    dict set figures phase_error_deg $worstPhase

    if {[has_column $table idd]} {
        set supply [mean $times [column $table idd] $start $stop]
        if {$supply < 0.0} {
            fail "[dict get $table path]: mean idd is negative, the supply current must be written as positive"
        }
        dict set figures idd_ma [expr {$supply * 1e3}]
    }
    return [dict merge $figures $outputFigures]
}

# pin DC

# the value of largest magnitude, with its sign; the first one wins a tie
proc oscmeas::worst_signed {values} {
    if {[llength $values] == 0} {
        fail "no values to pick the worst from"
    }
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# each output's mean over the last whole cycles, positive out of the pin
proc oscmeas::pin_dc {table {cycles 20} {nodes {}}} {
    variable outputs
    set times [column $table time]
    foreach name [concat $outputs $nodes] {
        column $table $name
    }
    lassign [last_cycles $table $cycles] - start stop

    set figures [dict create]
    set pins {}
    foreach name $outputs {
        set dc [expr {[mean $times [column $table $name] $start $stop] * 1e6}]
        dict set figures dc[string range $name 1 end]_ua $dc
        lappend pins $dc
    }
    dict set figures pin_dc_ua [worst_signed $pins]
    return [dict merge $figures [node_means $table $nodes $start $stop]]
}

# node voltages averaged over a window taken from another record
proc oscmeas::node_means {table nodes start stop} {
    set times [column $table time]
    set figures [dict create]
    foreach name $nodes {
        dict set figures ${name}_v [mean $times [column $table $name] $start $stop]
    }
    return $figures
}

# settling: each output's amplitude over the last N cycles against the N before

proc oscmeas::quadrature {table {cycles 20}} {
    variable outputs
    set figures [spectrum $table $cycles]
    set times [column $table time]
    lassign [last_cycles $table $cycles] frequency middle stop
    lassign [last_cycles $table [expr {2 * $cycles}]] - start
    set earlierFrequency [expr {$cycles / ($middle - $start)}]
    set worst 0.0
    foreach name $outputs {
        set values [column $table $name]
        set earlier [lindex [fourier $times $values $start $middle $earlierFrequency 1] 0 0]
        set later [lindex [fourier $times $values $middle $stop $frequency 1] 0 0]
        if {$later <= 0.0} {
            fail "[dict get $table path]: $name has no fundamental"
        }
        set worst [expr {max($worst, abs($earlier / $later - 1.0) * 100.0)}]
    }
    dict set figures settling_pct $worst
    return $figures
}

# amplitude envelope

# Sliding one-cycle Fourier amplitude of the fundamental, with the window mean
# removed. Each value is stamped at the end of its window. Returns {times envelope}.
proc oscmeas::envelope {times values frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set period [expr {1.0 / $frequency}]
    set origin [lindex $times 0]

    # running trapezoid integrals of x, x cos, x sin, cos and sin
    set integrands {}
    foreach time $times value $values {
        set theta [expr {$omega * ($time - $origin)}]
        set c [expr {cos($theta)}]
        set s [expr {sin($theta)}]
        lappend integrands [list $value [expr {$value * $c}] [expr {$value * $s}] $c $s]
    }
    set sums [list {0.0 0.0 0.0 0.0 0.0}]
    set running {0.0 0.0 0.0 0.0 0.0}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            f0 [lrange $integrands 0 end-1] f1 [lrange $integrands 1 end] {
        set half [expr {0.5 * ($t1 - $t0)}]
        set next {}
        foreach r $running a $f0 b $f1 {
            lappend next [expr {$r + $half * ($a + $b)}]
        }
        set running $next
        lappend sums $running
    }

    set envelopeTimes {}
    set envelope {}
    set index 0
    set count [llength $times]
    foreach stop $times stopSums $sums {
        set start [expr {$stop - $period}]
        if {$start < $origin} {
            continue
        }
        while {$index + 1 < $count && [lindex $times $index+1] <= $start} {
            incr index
        }

        # integrals from the origin to the window start, inside one step
        set t0 [lindex $times $index]
        set startSums {}
        if {$index + 1 < $count} {
            set t1 [lindex $times $index+1]
            set fraction [expr {($start - $t0) / ($t1 - $t0)}]
            foreach r [lindex $sums $index] a [lindex $integrands $index] b [lindex $integrands $index+1] {
                set inside [expr {$a + ($b - $a) * $fraction}]
                lappend startSums [expr {$r + 0.5 * ($start - $t0) * ($a + $inside)}]
            }
        } else {
            set startSums [lindex $sums $index]
        }

        lassign [lmap a $stopSums b $startSums {expr {$a - $b}}] ix ixc ixs ic is
        set dc [expr {$ix / $period}]
        set c [expr {2.0 * ($ixc - $dc * $ic) / $period}]
        set s [expr {2.0 * ($ixs - $dc * $is) / $period}]
        lappend envelopeTimes $stop
        lappend envelope [expr {hypot($c, $s)}]
    }
    return [list $envelopeTimes $envelope]
}

# wake-up and step figures

proc oscmeas::release_from_pd {table} {
    set times [column $table time]
    set pd [column $table pd]
    set low [tcl::mathfunc::min {*}$pd]
    set high [tcl::mathfunc::max {*}$pd]
    if {$high - $low < 0.1} {
        fail "[dict get $table path]: pd never switches"
    }
    set falls [falling_crossings $times $pd [expr {0.5 * ($low + $high)}]]
    if {$falls eq ""} {
        fail "[dict get $table path]: pd never falls"
    }
    return [lindex $falls end]
}

proc oscmeas::pd_falls {table} {
    falling_crossings [column $table time] [column $table pd] [logic_threshold $table]
}

# times at which the values fall through the threshold, interpolated
proc oscmeas::falling_crossings {times values threshold} {
    set falls {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$lastValue >= $threshold && $value < $threshold} {
            lappend falls [expr {$lastTime + ($lastValue - $threshold) * ($time - $lastTime) / ($lastValue - $value)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $falls
}

proc oscmeas::wakeup {table {release {}} {cycles 20}} {
    variable outputs
    variable band
    set times [column $table time]
    foreach name $outputs {
        column $table $name
    }
    if {$release eq ""} {
        if {![has_column $table pd]} {
            fail "[dict get $table path]: no release time given and no pd column"
        }
        set release [release_from_pd $table]
    }
    if {$release < [lindex $times 0] || $release > [lindex $times end]} {
        fail "release at $release s lies outside the record"
    }
    lassign [last_cycles $table $cycles] frequency start stop

    set settled $release
    foreach name $outputs {
        set values [column $table $name]
        set final [lindex [fourier $times $values $start $stop $frequency 1] 0 0]
        lassign [envelope $times $values $frequency] envelopeTimes envelope

        set outside {}
        set entered {}
        foreach time $envelopeTimes amplitude $envelope {
            if {abs($amplitude - $final) > $band * $final} {
                set outside $time
                set entered {}
            } elseif {$entered eq ""} {
                set entered $time
            }
        }
        if {$outside eq "" || $outside < $release} {
            fail "$name is already within [expr {round($band * 100)}]% of its final amplitude at the release"
        }
        if {$entered eq "" || $entered > $start} {
            fail "$name has not settled $cycles cycles before the end of the record"
        }
        set settled [expr {max($settled, $entered)}]
    }
    set figures [dict create t_wake_us [expr {($settled - $release) * 1e6}]]
    return [dict merge $figures [ready_figures $table $release $frequency]]
}

# The logic level comes from pd, which starts high in every wake-up record.
proc oscmeas::logic_threshold {table} {
    if {![has_column $table pd]} {
        fail "[dict get $table path]: no pd column to take the logic level from"
    }
    set high [tcl::mathfunc::max {*}[column $table pd]]
    if {$high < 0.5} {
        fail "[dict get $table path]: pd never rises above 0.5 V"
    }
    expr {0.5 * $high}
}

proc oscmeas::first_rise {times values threshold after} {
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $after && $lastValue < $threshold && $value >= $threshold} {
            return [expr {$lastTime + ($threshold - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return {}
}

# READY against the outputs: the largest output current between the release and
# READY's rise, and the time READY is high while any envelope is out of the window
proc oscmeas::ready_figures {table release frequency} {
    variable outputs
    variable nominal
    variable band
    set path [dict get $table path]
    if {![has_column $table ready]} {
        fail "$path: no ready column"
    }
    set threshold [logic_threshold $table]
    set times [column $table time]
    set ready [column $table ready]

    set index [lsearch -sorted -real -bisect $times $release]
    if {[interpolate $times $ready [expr {max($index, 0)}] $release] >= $threshold} {
        fail "$path: READY is already high at the release"
    }
    set rise [first_rise $times $ready $threshold $release]
    if {$rise eq ""} {
        fail "$path: READY never rises after the release"
    }

    set peak 0.0
    foreach name $outputs {
        foreach time $times value [column $table $name] {
            if {$time >= $release && $time <= $rise} {
                set peak [expr {max($peak, abs($value))}]
            }
        }
    }

    # every envelope shares the record's time steps after the first cycle
    set low [expr {(1.0 - $band) * $nominal}]
    set high [expr {(1.0 + $band) * $nominal}]
    set inside {}
    foreach name $outputs {
        lassign [envelope $times [column $table $name] $frequency] envelopeTimes envelope
        set flags [lmap amplitude $envelope {expr {$amplitude >= $low && $amplitude <= $high}}]
        if {$inside eq ""} {
            set inside $flags
        } else {
            set inside [lmap a $inside b $flags {expr {$a && $b}}]
        }
    }
    set first [lindex $envelopeTimes 0]
    if {$rise < $first} {
        fail "$path: READY rises before the first whole cycle of the record"
    }
    set offset [expr {[llength $times] - [llength $envelopeTimes]}]
    set outside 0.0
    foreach t0 [lrange $envelopeTimes 0 end-1] t1 [lrange $envelopeTimes 1 end] \
            ok0 [lrange $inside 0 end-1] ok1 [lrange $inside 1 end] \
            r0 [lrange $ready $offset end-1] r1 [lrange $ready $offset+1 end] {
        set high0 [expr {$r0 >= $threshold && !$ok0}]
        set high1 [expr {$r1 >= $threshold && !$ok1}]
        set outside [expr {$outside + 0.5 * ($high0 + $high1) * ($t1 - $t0)}]
    }
    dict create \
        t_ready_us [expr {($rise - $release) * 1e6}] \
        wake_peak_ua [expr {$peak * 1e6}] \
        ready_outside_us [expr {$outside * 1e6}]
}

# a second wake-up against the first, at the same delay after each release

proc oscmeas::rewake {table delay {cycles 20}} {
    variable outputs
    set path [dict get $table path]
    set times [column $table time]
    foreach name $outputs {
        column $table $name
    }
    set falls [pd_falls $table]
    if {[llength $falls] != 2} {
        fail "$path: pd falls [llength $falls] times, 2 needed"
    }
    lassign $falls cold warm
    if {$warm + $delay > [lindex $times end]} {
        fail "$path: the record ends before [expr {$delay * 1e6}] us after the second release"
    }
    if {$cold + $delay > $warm} {
        fail "$path: the second release comes before [expr {$delay * 1e6}] us after the first"
    }
    lassign [last_cycles $table $cycles] frequency

    set worst -1.0
    foreach name $outputs {
        lassign [envelope $times [column $table $name] $frequency] envelopeTimes envelope
        set amplitudes {}
        foreach release [list $cold $warm] {
            set time [expr {$release + $delay}]
            set index [lsearch -sorted -real -bisect $envelopeTimes $time]
            if {$index < 0} {
                fail "$path: no envelope [expr {$delay * 1e6}] us after the release at $release s"
            }
            lappend amplitudes [interpolate $envelopeTimes $envelope $index $time]
        }
        lassign $amplitudes coldAmplitude warmAmplitude
        if {$coldAmplitude <= 0.0} {
            fail "$path: $name has no amplitude after the first release"
        }
        set difference [expr {abs($warmAmplitude / $coldAmplitude - 1.0) * 100.0}]
        if {$difference > $worst} {
            set worst $difference
            set worstCold $coldAmplitude
            set worstWarm $warmAmplitude
        }
    }
    dict create \
        rewake_diff_pct $worst \
        cold_amp_ua [expr {$worstCold * 1e6}] \
        warm_amp_ua [expr {$worstWarm * 1e6}] \
        pd_gap_us [expr {($warm - $cold) * 1e6}]
}

# What every step of one record shares: the frequency and the last CYCLES cycles of the
# record, and the mean one-cycle envelope of the four outputs, computed once.
proc oscmeas::step_record {table cycles} {
    variable outputs
    set times [column $table time]
    foreach name $outputs {
        column $table $name
    }
    lassign [last_cycles $table $cycles] frequency start stop
    set count [llength $outputs]
    set sum {}
    foreach name $outputs {
        lassign [envelope $times [column $table $name] $frequency] envelopeTimes envelope
        if {$sum eq ""} {
            set sum [lmap amplitude $envelope {expr {$amplitude / $count}}]
        } else {
            set sum [lmap total $sum amplitude $envelope {expr {$total + $amplitude / $count}}]
        }
    }
    dict create frequency $frequency start $start stop $stop envelope_times $envelopeTimes envelope $sum
}

# Overshoot of the amplitude after a step of its reference at time STEP. The level before is the
# mean amplitude of the four outputs over up to CYCLES cycles before the step (not reaching back
# past FROM), the level after is the mean over the CYCLES cycles before UNTIL (the record's end if
# empty), and the overshoot is the largest one-cycle envelope beyond the level after, in the
# direction of the change, between the step and UNTIL, in % of the change. RECORD is the record's
# step_record, made here if not given.
proc oscmeas::overshoot {table step {cycles 20} {from {}} {until {}} {record {}}} {
    variable outputs
    if {$record eq ""} {
        set record [step_record $table $cycles]
    }
    set times [column $table time]
    if {$step <= [lindex $times 0] || $step >= [lindex $times end]} {
        fail "step at $step s lies outside the record"
    }
    set frequency [dict get $record frequency]
    set start [dict get $record start]
    set stop [dict get $record stop]
    set period [expr {1.0 / $frequency}]
    if {$until ne ""} {
        if {$until > [lindex $times end]} {
            fail "the window after the step at $step s ends at $until s, past the record"
        }
        set stop $until
        set start [expr {$until - $cycles * $period}]
    }
    if {$step >= $start} {
        fail "the step at $step s falls inside the last $cycles cycles before [format %g $stop] s"
    }
    if {$from eq ""} {
        set from [lindex $times 0]
    }
    set before [expr {min($cycles, int(floor(($step - $from) / $period)))}]
    if {$before < 2} {
        fail "fewer than 2 cycles before the step at $step s"
    }

    # mean of the four outputs: levels before and at the end
    set count [llength $outputs]
    set initial 0.0
    set final 0.0
    foreach name $outputs {
        set values [column $table $name]
        set initial [expr {$initial + [lindex [fourier $times $values [expr {$step - $before * $period}] $step $frequency 1] 0 0] / $count}]
        set final [expr {$final + [lindex [fourier $times $values $start $stop $frequency 1] 0 0] / $count}]
    }

    set change [expr {$final - $initial}]
    if {abs($change) < 0.005 * $final} {
        fail "the mean amplitude moves by less than 0.5% across the step at $step s"
    }
    set direction [expr {$change > 0 ? 1.0 : -1.0}]
    set excursion 0.0
    foreach time [dict get $record envelope_times] amplitude [dict get $record envelope] {
        if {$time > $step && $time <= $stop} {
            set excursion [expr {max($excursion, $direction * ($amplitude - $final))}]
        }
    }
    dict create \
        overshoot_pct [expr {$excursion / abs($change) * 100.0}] \
        amp_initial_ua [expr {$initial * 1e6}] \
        amp_final_ua [expr {$final * 1e6}]
}

# Several steps in one record, each judged up to the next (the last up to the record's end):
# each step's figures get its number, 1 first, and overshoot_pct is the worst of them.
proc oscmeas::overshoot_steps {table steps {cycles 20}} {
    if {[llength $steps] < 1} {
        fail "no step times"
    }
    set previous {}
    foreach step $steps {
        if {$previous ne "" && $step <= $previous} {
            fail "step times must rise: $step s after $previous s"
        }
        set previous $step
    }
    set record [step_record $table $cycles]
    set figures [dict create]
    set worst {}
    set number 0
    foreach step $steps until [concat [lrange $steps 1 end] [list {}]] from [concat [list {}] [lrange $steps 0 end-1]] {
        incr number
        set result [overshoot $table $step $cycles $from $until $record]
        dict for {name value} $result {
            dict set figures [regsub {_(pct|ua)$} $name "_${number}_\\1"] $value
        }
        set value [dict get $result overshoot_pct]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    dict set figures overshoot_pct $worst
    return $figures
}

# command line

proc oscmeas::usage {} {
    fail "usage: oscmeas.tcl spectrum|quadrature FILE \[--cycles N\] | pindc FILE \[--cycles N\] \[--nodes A,B\] | wakeup FILE \[--release T\] \[--cycles N\] | overshoot FILE --step T\[,T...\] \[--cycles N\] | rewake FILE --delay T \[--cycles N\]"
}

proc oscmeas::number_option {options name kind} {
    if {![dict exists $options $name]} {
        return {}
    }
    set value [dict get $options $name]
    if {$kind eq "cycles"} {
        if {![string is integer -strict $value] || $value < 1} {
            fail "--cycles needs a whole number of at least 1, got '$value'"
        }
    } elseif {![string is double -strict $value]} {
        fail "$name needs a time in seconds, got '$value'"
    }
    return $value
}

proc oscmeas::format_figure {name value} {
    set digits [expr {[string match *_dbc $name] ? 2 : 4}]
    format "%s = %.*f" $name $digits $value
}

proc oscmeas::main {arguments} {
    if {[llength $arguments] < 2} {
        usage
    }
    lassign $arguments command path
    set options [dict create]
    foreach {name value} [lrange $arguments 2 end] {
        if {$name ni {--cycles --release --step --nodes --delay} || $value eq ""} {
            usage
        }
        dict set options $name $value
    }

    # a relative name refers to the run folder of the bench
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }

    set cycles [number_option $options --cycles cycles]
    if {$cycles eq ""} {
        set cycles 20
    }
    set release [number_option $options --release time]
    # --step takes one time, or several joined by commas (overshoot only)
    set steps {}
    if {[dict exists $options --step]} {
        foreach value [split [dict get $options --step] ,] {
            if {![string is double -strict $value]} {
                fail "--step needs times in seconds, got '[dict get $options --step]'"
            }
            lappend steps $value
        }
    }
    set step [lindex $steps 0]
    if {[llength $steps] > 1 && $command ne "overshoot"} {
        usage
    }
    set nodes {}
    if {[dict exists $options --nodes]} {
        if {$command ne "pindc"} {
            usage
        }
        set nodes [split [dict get $options --nodes] ,]
    }
    set delay [number_option $options --delay time]
    if {$delay ne "" && $command ne "rewake"} {
        usage
    }
    switch -- $command {
        spectrum {
            if {$release ne "" || $step ne ""} {
                usage
            }
            set figures [spectrum [read_table $path] $cycles]
        }
        quadrature {
            if {$release ne "" || $step ne ""} {
                usage
            }
            set figures [quadrature [read_table $path] $cycles]
        }
        pindc {
            if {$release ne "" || $step ne ""} {
                usage
            }
            set figures [pin_dc [read_table $path] $cycles $nodes]
        }
        wakeup {
            if {$step ne ""} {
                usage
            }
            set figures [wakeup [read_table $path] $release $cycles]
        }
        overshoot {
            if {$steps eq "" || $release ne ""} {
                usage
            }
            if {[llength $steps] == 1} {
                set figures [overshoot [read_table $path] [lindex $steps 0] $cycles]
            } else {
                set figures [overshoot_steps [read_table $path] $steps $cycles]
            }
        }
        rewake {
            if {$delay eq "" || $release ne "" || $step ne ""} {
                usage
            }
            set figures [rewake [read_table $path] $delay $cycles]
        }
        default {
            usage
        }
    }
    dict for {name value} $figures {
        puts [format_figure $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {oscmeas::main $::argv} message options]} {
        if {[dict get $options -errorcode] ne "OSCMEAS"} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "oscmeas: $message"
        exit 1
    }
}
