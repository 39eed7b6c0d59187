# Runs the sequencer's self-checking bench: the oscillator model with the co-simulated sequencer,
# one transient for each clock, each checked by tools/seqcheck.tcl.
#   tclsh bench/seqbench.tcl

source [file join [file dirname [info script]] .. tools seqcheck.tcl]

namespace eval seqbench {
    variable root [pwd]
    variable dir
    variable clocks {5 10 20}
    variable image [file join build rtl niaquad_seq.vvp]
    variable model [file join build model niaquad.osdi]

    # times of the scenarios that the model sets, not the sequencer
    variable release_us 2
    variable pd_us 2
    variable settle_us 50
    variable ib2_step_ua 12
}

proc seqbench::fail {message} {
    puts stderr "seqbench: $message"
    exit 1
}

proc seqbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run through signoff"
    }
    return $::env($name)
}

proc seqbench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc seqbench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run folder: the image and the model under relative lower-case names, and copies of the spice files
proc seqbench::prepare {} {
    variable root
    variable dir
    variable image
    variable model
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_HEADER

    foreach {path how} [list $image "make rtl" $model "make model"] {
        if {![file isfile [file join $root $path]]} {
            fail "[file join $root $path] is missing; build it with $how"
        }
    }

    # ngspice lowercases d_cosim's path, so the image is linked in under a relative lower-case name
    foreach {path name} [list $image niaquad_seq.vvp $model niaquad.osdi] {
        set link [file join $dir $name]
        file delete -force $link
        file link -symbolic $link [file join $root $path]
    }
    set text [read_file [file join $root spice niaquad_seq.spice]]
    write_file [file join $dir niaquad_seq.spice] [string map {{$ROOT/build/rtl/niaquad_seq.vvp} niaquad_seq.vvp} $text]
    file copy -force [file join $root bench seqbench.spice] [file join $dir seqbench.spice]
    write_file [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\n"
}

# time of a point in the clock's cycle: edge m of a clock that rises at tdelay + m * period
proc seqbench::at {m phase} {
    variable period
    variable tdelay
    expr {$tdelay + ($m + $phase) * $period}
}

proc seqbench::edges_in {us} {
    variable period
    expr {int(ceil($us * 1e-6 / $period))}
}

proc seqbench::pwl {points} {
    set text "pwl("
    foreach {time value} $points {
        append text [format " %.12g %s" $time $value]
    }
    return "$text )"
}

# a logic source's points: level changes at the given times, with 2 ns edges
proc seqbench::steps {start changes} {
    set points [list 0 $start]
    set level $start
    foreach {time value} $changes {
        lappend points $time $level [expr {$time + 2e-9}] $value
        set level $value
    }
    return $points
}

# The schedule in clock edges. Power-down is released in the low phase of the clock and asserted in
# the high phase, away from every edge, so each count is exact. The model's own times are in us.
proc seqbench::schedule {mhz} {
    variable period [expr {1e-6 / $mhz}]
    variable tdelay 20e-9
    variable release_us
    variable pd_us
    variable settle_us
    variable ib2_step_ua
    set pd {}
    set force {}
    set ib2 {}

    # release, then power-down in OFF
    set m [edges_in $release_us]
    lappend pd [at $m 0.75] 0 [at [expr {$m + 1}] 0.25] vdd
    set m [expr {$m + 1 + [edges_in 1]}]
    lappend pd [at $m 0.75] 0

    # BIAS, RUN and READY, then amp_ok lost and regained by IB2 up and down
    set run [expr {$m + 131}]
    set t [expr {[at $run 0] + $settle_us * 1e-6}]
    lappend ib2 $t $ib2_step_ua
    set t [expr {$t + $settle_us * 1e-6}]
    lappend ib2 $t 10

    # power-down in READY
    set m [expr {int(ceil(($t + $settle_us * 1e-6 - $tdelay) / $period))}]
    lappend pd [at $m 0.25] vdd
    set m [expr {$m + [edges_in $pd_us]}]
    lappend pd [at $m 0.75] 0

    # power-down in RUN, five clocks in, before the filter can pass
    set m [expr {$m + 131 + 5}]
    lappend pd [at $m 0.25] vdd
    set m [expr {$m + [edges_in $pd_us]}]
    lappend pd [at $m 0.75] 0

    # power-down in BIAS, half way
    set m [expr {$m + 3 + 64}]
    lappend pd [at $m 0.25] vdd
    lappend force [at $m 0.25] vdd
    set m [expr {$m + [edges_in $pd_us]}]
    lappend pd [at $m 0.75] 0

    # amp_ok held low through a whole RUN: timeout, a new BIAS, the force lifted half way
    set timeout [expr {$m + 131 + 1024}]
    lappend force [at [expr {$timeout + 64}] 0.5] 0
    set stop [expr {[at [expr {$timeout + 128}] 0] + $settle_us * 1e-6}]

    set sources ""
    append sources "vpd pd_src 0 [pwl [string map [list vdd {{vdd}}] [steps vdd $pd]]]\n"
    append sources "vforce force_src 0 [pwl [string map [list vdd {{vdd}}] [steps 0 $force]]]\n"
    set points [list 0 10]
    set level 10
    foreach {time value} $ib2 {
        lappend points $time $level [expr {$time + 100e-9}] $value
        set level $value
    }
    append sources "vib2 ib2_set 0 [pwl $points]\n"
    return [list $sources $stop]
}

proc seqbench::write_deck {name mhz} {
    variable dir
    variable period
    variable tdelay
    lassign [schedule $mhz] sources stop
    set deck "seqbench $mhz MHz\n"
    append deck ".include [env SIGNOFF_HEADER]\n"
    append deck [format ".param tclk=%.6g tdelay=%.6g\n" $period $tdelay]
    append deck ".include niaquad_seq.spice\n"
    append deck ".include seqbench.spice\n"
    append deck $sources
    append deck ".control\n"
    append deck "pre_osdi niaquad.osdi\n"
    append deck "save v(clk) v(pd) v(amp_ok) v(bias_en) v(run) v(ready) i(vload0) i(vload90) i(vload180) i(vload270)\n"
    append deck [format "tran 1n %.6g 0 10n\n" $stop]
    foreach node {clk pd amp_ok bias_en run ready} {
        append deck "let $node = v($node)\n"
    }
    append deck "let d0 = (i(vload0) - i(vload180)) / 2\n"
    append deck "let d90 = (i(vload90) - i(vload270)) / 2\n"
    append deck "set wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata $name.txt clk pd amp_ok bias_en run ready d0 d90\n"
    append deck "rusage time\n"
    append deck ".endc\n.end\n"
    write_file [file join $dir $name.spice] $deck
}

# one transient; a run that cannot run, or a co-simulator or model that did not load, ends the bench
proc seqbench::run {name} {
    variable dir
    file delete -force [file join $dir $name.txt]
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$name.spice' > '$name.log' 2>&1"} message]
    if {$status} {
        fail "$name: ngspice failed ($message), see [file join $dir $name.log]"
    }
    set log [read_file [file join $dir $name.log]]
    foreach sign {{Unable to open input file} {mismatched XSPICE/co-simulator} {Timestep too small} {simulation(s) aborted}} {
        if {[string first $sign $log] >= 0} {
            fail "$name: '$sign' in [file join $dir $name.log]"
        }
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            fail "$name: '$line' in [file join $dir $name.log]"
        }
    }
    if {![file isfile [file join $dir $name.txt]]} {
        fail "$name: no waveform written, see [file join $dir $name.log]"
    }
    set seconds {}
    regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> seconds
    return $seconds
}

proc seqbench::main {} {
    variable dir
    variable clocks
    prepare
    set vdd [env SIGNOFF_VDD]
    set total 0
    set figures [dict create]
    foreach mhz $clocks {
        set name seq_${mhz}mhz
        write_deck $name $mhz
        set seconds [run $name]
        if {[catch {seqcheck::check [file join $dir $name.txt] $vdd $seqcheck::scenarios} result]} {
            fail "$name: $result"
        }
        lassign $result checked notes
        foreach note $notes {
            puts stderr "seqbench $mhz MHz: $note"
        }
        incr total [dict get $checked failures]
        dict set figures failures_${mhz}mhz [dict get $checked failures]
        dict set figures checks_${mhz}mhz [dict get $checked checks_passed]
        dict set figures pd_delay_${mhz}mhz_ns [format %.3f [dict get $checked pd_delay_ns]]
        dict set figures clock_to_output_${mhz}mhz_ns [format %.3f [dict get $checked clock_to_output_ns]]
        if {$seconds ne ""} {
            dict set figures analysis_${mhz}mhz_s $seconds
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "failures = $total"
}

seqbench::main
