# Runs the macro benches that need more than one transient: each transient is
# its own ngspice run, because the co-simulated sequencer starts only once in a run.
#   tclsh bench/macro.tcl spectrum|tuning|sweep|pindc|agcstep

source [file join [file dirname [info script]] .. tools oscmeas.tcl]

namespace eval macro {
    variable root [pwd]
    variable dir
}

proc macro::fail {message} {
    puts stderr "macro: $message"
    exit 1
}

proc macro::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run through signoff"
    }
    return $::env($name)
}

# copies of the spice levels with the project root written in
proc macro::prepare {} {
    variable root
    variable dir
    set dir [env SIGNOFF_DIR]
    file mkdir [file join $dir spice]
    foreach path [concat [glob [file join $root spice *.spice]] [list [file join $root bench host.spice]]] {
        set channel [open $path r]
        set text [string map [list {$ROOT/build/rtl/niaquad_seq.vvp} niaquad_seq.vvp {$ROOT} $root] [read $channel]]
        close $channel
        set target [file join $dir spice [file tail $path]]
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
    }
    # ngspice lowercases d_cosim's path, so the image goes in under a relative lower-case name
    set image [file join $dir niaquad_seq.vvp]
    file delete -force $image
    file link -symbolic $image [file join $root build rtl niaquad_seq.vvp]

    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# one transient of the macro; returns the waveform table
proc macro::transient {name params tstop} {
    write_deck $name $params $tstop
    run_decks [list $name]
    return [table $name]
}

proc macro::table {name} {
    variable dir
    return [oscmeas::read_table [file join $dir $name.txt]]
}

# nodes: vector names and the expressions they are taken from, written to NAME.nodes.txt
# on the transient's own time points
# extra: netlist lines of the bench's own stimulus, written before the control block
proc macro::write_deck {name params tstop {nodes {}} {extra {}}} {
    variable dir
    set channel [open [file join $dir $name.spice] w]
    puts $channel "niaquad $name"
    puts $channel ".include [env SIGNOFF_HEADER]"
    puts $channel ".include [env SIGNOFF_NETLIST]"
    puts $channel ".include spice/niaquad.spice"
    puts $channel ".param ib2=10u tclk=100n tpd=200n tpdoff=1"
    foreach {key value} $params {
        puts $channel ".param $key=$value"
    }
    puts $channel ".include spice/host.spice"
    foreach line $extra {
        puts $channel $line
    }
    puts $channel ".control"
    puts $channel [join [concat save i(vload0) i(vload90) i(vload180) i(vload270) i(vdd) i(vib1) i(vib2) [dict values $nodes]]]
    puts $channel "tran 2n $tstop 0 10n"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"

    # the nodes get their own record, so that a node missing from the netlist costs only that record
    if {[dict size $nodes] > 0} {
        dict for {vector expression} $nodes {
            puts $channel "let $vector = $expression"
        }
        puts $channel "wrdata $name.nodes.txt [dict keys $nodes]"
    }
    puts $channel "let i0 = i(vload0)"
    puts $channel "let i90 = i(vload90)"
    puts $channel "let i180 = i(vload180)"
    puts $channel "let i270 = i(vload270)"
    puts $channel "let idd = -i(vdd) + i(vib1) + i(vib2)"
    puts $channel "linearize i0 i90 i180 i270 idd"
    puts $channel "wrdata $name.txt i0 i90 i180 i270 idd"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# starts decks side by side, one ngspice thread each, each into its own log
proc macro::launch {names} {
    variable dir
    set script "cd '$dir' || exit 1\n"
    foreach name $names {
        append script "ngspice -b '$name.spice' > '$name.log' 2>&1 || echo '$name' >> failed.list &\n"
    }
    append script "wait\n"
    file delete -force [file join $dir failed.list]
    if {[catch {exec -ignorestderr sh -c $script} message]} {
        fail "ngspice could not be started: $message"
    }
    if {[file exists [file join $dir failed.list]]} {
        set channel [open [file join $dir failed.list]]
        set failed [string trim [read $channel]]
        close $channel
        fail "ngspice failed in $failed"
    }
}

# transients side by side; each must load the sequencer image and write its waveform
proc macro::run_decks {names} {
    variable dir
    foreach name $names {
        file delete -force [file join $dir $name.txt]
    }
    launch $names
    foreach name $names {
        set channel [open [file join $dir $name.log]]
        set log [read $channel]
        close $channel
        foreach sign {{Unable to open input file} {mismatched XSPICE/co-simulator}} {
            if {[string first $sign $log] >= 0} {
                fail "$name: the sequencer image did not load ($sign), see [file join $dir $name.log]"
            }
        }
        if {![file exists [file join $dir $name.txt]]} {
            fail "$name: no waveform written, see [file join $dir $name.log]"
        }
    }
}

proc macro::frequency {table cycles} {
    if {[catch {oscmeas::spectrum $table $cycles} result]} {
        fail "no oscillation measured: $result"
    }
    return [dict get $result freq_mhz]
}

# IB1 for a target frequency from two points (ib1, f), on the power law f = k * ib1^e that the
# translinear stages follow between them
proc macro::ib1_for {target ib1a fa ib1b fb} {
    if {$fa <= 0 || $fb <= 0 || abs(log($fb / $fa)) < 1e-6} {
        fail [format "search: %.4g MHz at %.3g A and %.4g MHz at %.3g A give no tuning slope" $fa $ib1a $fb $ib1b]
    }
    set e [expr {log($fb / $fa) / log($ib1b / $ib1a)}]
    if {$e <= 0} {
        fail [format "search: %.4g MHz at %.3g A and %.4g MHz at %.3g A, no rising tuning slope" $fa $ib1a $fb $ib1b]
    }
    set ib1 [expr {$ib1b * pow($target / $fb, 1.0 / $e)}]
    if {$ib1 < 2e-6 || $ib1 > 16e-6} {
        fail [format "search: %.4g MHz at %.3g A and %.4g MHz at %.3g A put %.3g MHz at %.3g A, outside the IB1 range" \
            $fa $ib1a $fb $ib1b $target $ib1]
    }
    return $ib1
}

# ib1 for 1 MHz: two short runs side by side at 8 and 12 uA, then the spectrum run at the interpolated
# IB1; if that run lands outside 1 MHz +-2%, one more spectrum run from it and the nearer search point.
# Each search run outlasts the 50 us wake-up allowed.
proc macro::spectrum {} {
    set target 1.0
    set ib1a 8e-6
    set ib1b 12e-6
    write_deck search1 [list ib1 $ib1a] 60u
    write_deck search2 [list ib1 $ib1b] 60u
    run_decks {search1 search2}
    set fa [frequency [table search1] 10]
    set fb [frequency [table search2] 10]
    puts [format "ib1_search_mhz = %.5g" $fb]
    set ib1 [ib1_for $target $ib1a $fa $ib1b $fb]

    set table [transient spectrum [list ib1 $ib1] 100u]
    if {[catch {oscmeas::spectrum $table 20} result]} {
        fail "spectrum: $result"
    }
    set freq [dict get $result freq_mhz]
    if {abs($freq - $target) > 0.02 * $target} {
        if {abs($fa - $target) < abs($fb - $target)} {
            set ib1 [ib1_for $target $ib1a $fa $ib1 $freq]
        } else {
            set ib1 [ib1_for $target $ib1 $freq $ib1b $fb]
        }
        set table [transient spectrum [list ib1 $ib1] 100u]
        if {[catch {oscmeas::spectrum $table 20} result]} {
            fail "spectrum: $result"
        }
        set freq [dict get $result freq_mhz]
    }
    if {abs($freq - $target) > 0.02 * $target} {
        fail [format "ib1 = %.3g A gives %.4g MHz, outside 1 MHz +-2%%" $ib1 $freq]
    }
    puts [format "ib1_ua = %.5g" [expr {$ib1 * 1e6}]]
    dict for {name value} $result {
        puts [oscmeas::format_figure $name $value]
    }
}

# both ends of the ib1 range, each held to a settled amplitude; an end that has
# no usable sine prints no frequency, so its row fails
proc macro::tuning {} {
    set missing 0
    write_deck tune_low [list ib1 2e-6] 100u
    write_deck tune_high [list ib1 16e-6] 100u
    run_decks {tune_low tune_high}
    foreach {name ib1 figure} {low 2e-6 f_low_mhz high 16e-6 f_high_mhz} {
        if {[catch {oscmeas::spectrum [table tune_$name] 20} result]} {
            puts stderr "tuning at ib1 = $ib1: $result"
            incr missing
            continue
        }
        set error [dict get $result amplitude_error_pct]
        puts [format "amplitude_error_%s_pct = %.4g" $name $error]
        if {$error > 20} {
            puts stderr [format "tuning at ib1 = %g: amplitude %.1f%% from 10 uA, no usable sine" $ib1 $error]
            incr missing
            continue
        }
        puts [format "%s = %.5g" $figure [dict get $result freq_mhz]]
    }
    if {$missing > 0} {
        puts stderr "tuning: $missing end(s) without a settled sine"
    }
}

# tuning curve: frequency and amplitude against IB1, written to sweep.csv
proc macro::sweep {} {
    variable dir
    set points {2e-6 3e-6 4e-6 6e-6 8e-6 11e-6 16e-6}
    set names {}
    foreach ib1 $points {
        set name sweep_[format %.0f [expr {$ib1 * 1e6}]]u
        write_deck $name [list ib1 $ib1] 100u
        lappend names $name
    }

    # two transients at a time, to keep the machine's load of this make target to two threads
    foreach {first second} $names {
        run_decks [concat $first $second]
    }
    set csv [open [file join $dir sweep.csv] w]
    puts $csv "ib1_ua,freq_mhz,amplitude_error_pct,thd_dbc,amplitude_ua"
    foreach ib1 $points name $names {
        set tag [format %.0f [expr {$ib1 * 1e6}]]
        if {[catch {oscmeas::spectrum [table $name] 20} result]} {
            puts stderr "sweep at ib1 = $ib1: $result"
            continue
        }
        set amplitude [expr {([dict get $result amp0_ua] + [dict get $result amp90_ua] \
            + [dict get $result amp180_ua] + [dict get $result amp270_ua]) / 4}]
        puts $csv [format "%g,%.5g,%.4g,%.4g,%.4g" [expr {$ib1 * 1e6}] [dict get $result freq_mhz] \
            [dict get $result amplitude_error_pct] [dict get $result thd_dbc] $amplitude]
        puts [format "f_ib1_%su_mhz = %.5g" $tag [dict get $result freq_mhz]]
    }
    close $csv
}

# DC of each output pin at both ends and the middle of the IB1 range, with each section's
# correction node, over the last 20 cycles. An IB1 value without 20 cycles prints no figures,
# and then pin_dc_ua is not printed either.
proc macro::pindc {} {
    variable dir
    set nodes {s1 v(xdut.s1) s2 v(xdut.s2)}
    set points {2u 2e-6 9u4 9.4e-6 16u 16e-6}
    set names {}
    foreach {tag ib1} $points {
        write_deck pindc_$tag [list ib1 $ib1] 100u $nodes
        lappend names pindc_$tag
    }
    run_decks $names

    # a correction node missing from the netlist fails the bench once the pins are printed
    set absent {}
    set problems {}
    foreach name $names {
        set log [file join $dir $name.log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        dict for {vector expression} $nodes {
            if {[string first "RHS \"$expression\" invalid" $text] >= 0 && $expression ni $absent} {
                lappend absent $expression
            }
        }
        if {![file exists [file join $dir $name.nodes.txt]]} {
            lappend problems "$name: no record of [join [dict keys $nodes] { and }], see $log"
        }
    }
    if {[llength $absent]} {
        set problems [list "no [join $absent { or }] in the netlist: the core's S1 and S2 ports must be wired to nets s1 and s2"]
    }

    set pins {}
    set measured 0
    foreach {tag ib1} $points name $names {
        set table [table $name]
        if {[catch {oscmeas::pin_dc $table 20} result]} {
            puts stderr "pin DC at ib1 = $ib1: $result"
            continue
        }
        incr measured
        dict for {figure value} $result {
            if {$figure eq "pin_dc_ua"} {
                lappend pins $value
            } else {
                puts [oscmeas::format_figure [regsub {_ua$} $figure _${tag}_ua] $value]
            }
        }
        set record [file join $dir $name.nodes.txt]
        if {[llength $absent] || ![file exists $record]} {
            continue
        }
        lassign [oscmeas::last_cycles $table 20] - start stop
        if {[catch {oscmeas::node_means [oscmeas::read_table $record] \
                [dict keys $nodes] $start $stop} means]} {
            lappend problems "$name: $means"
            continue
        }
        dict for {figure value} $means {
            puts [oscmeas::format_figure [regsub {_v$} $figure _${tag}_v] $value]
        }
    }

    if {$measured == [llength $names]} {
        puts [oscmeas::format_figure pin_dc_ua [oscmeas::worst_signed $pins]]
    } else {
        puts stderr "pindc: [expr {[llength $names] - $measured}] of [llength $names] IB1 values without 20 whole cycles, no pin_dc_ua"
    }
    if {[llength $problems]} {
        foreach problem [lrange $problems 0 end-1] {
            puts stderr $problem
        }
        fail [lindex $problems end]
    }
    if {$measured == 0} {
        fail "no IB1 value oscillated for 20 whole cycles"
    }
}

# Stimulus of the amplitude-loop step: 0.1 uA more in each of the detector's 2 uA reference strings
# (into xpk's rp11, out of rm11), a 5% step of the amplitude reference alone. Step k is armed at
# arm k and fires at the next rising zero crossing of the output current it names, so that steps
# triggered by OUT0, OUT90, OUT180 and OUT270 land a quarter cycle apart. Each step ramps in 100 ns;
# odd steps raise the reference and even steps lower it back. Each latch is a 1 pF node that a
# behavioural source charges to 1 V once its condition holds; they are the bench's, not the macro's.
proc macro::step_sources {triggers arms} {
    set lines {}
    set sum {}
    set sign +
    set k 0
    foreach output $triggers arm $arms {
        incr k
        set i "i(vload$output)"
        lappend lines \
            "* step $k: armed at $arm s, fires as OUT$output rises through zero" \
            "ba$k 0 a$k i = ((time > $arm && $i < 0) || v(a$k) > 0.5) ? 1m*(1 - v(a$k)) : 0" \
            "ca$k a$k 0 1p" \
            "ra$k a$k 0 1e12" \
            "bf$k 0 f$k i = ((v(a$k) > 0.5 && $i > 0) || v(f$k) > 0.5) ? 1m*(1 - v(f$k)) : 0" \
            "cf$k f$k 0 1p" \
            "rf$k f$k 0 1e12" \
            "br$k 0 r$k i = (v(f$k) > 0.5 && v(r$k) < 1) ? 10u : 0" \
            "cr$k r$k 0 1p" \
            "rr$k r$k 0 1e12"
        append sum " $sign min(v(r$k), 1)"
        set sign [expr {$sign eq "+" ? "-" : "+"}]
    }
    lappend lines \
        "bstepp 0 xdut.xpk.rp11 i = 0.1u*($sum)" \
        "bstepm xdut.xpk.rm11 0 i = 0.1u*($sum)"
    return $lines
}

# Amplitude-loop overshoot for a 5% step of its reference, on a settled loop (first step 99 us after
# the release), up and down at four phases a quarter cycle apart: two transients side by side, each
# with four steps 25 us apart, up, down, up, down. Deck a fires them at OUT0, OUT90, OUT180 and OUT270,
# deck b at OUT90, OUT180, OUT270 and OUT0, so each direction meets all four phases. Each step is
# judged up to the next one, its levels over 10 cycles; overshoot_pct is the worst of the eight.
proc macro::agcstep {} {
    set arms {100e-6 125e-6 150e-6 175e-6}
    set decks {agcstep_a {0 90 180 270} agcstep_b {90 180 270 0}}
    dict for {name triggers} $decks {
        write_deck $name [list ib1 8.2e-6] 200u {} [step_sources $triggers $arms]
    }
    run_decks [dict keys $decks]
    set worst {}
    dict for {name triggers} $decks {
        if {[catch {oscmeas::overshoot_steps [table $name] $arms 10} figures]} {
            fail "$name: $figures"
        }
        foreach output $triggers number {1 2 3 4} direction {up down up down} {
            puts [oscmeas::format_figure overshoot_${direction}_${output}_pct [dict get $figures overshoot_${number}_pct]]
            puts [oscmeas::format_figure amp_before_${direction}_${output}_ua [dict get $figures amp_initial_${number}_ua]]
            puts [oscmeas::format_figure amp_after_${direction}_${output}_ua [dict get $figures amp_final_${number}_ua]]
        }
        # overshoot_steps gives the worst of its record's four steps
        set value [dict get $figures overshoot_pct]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    puts [oscmeas::format_figure overshoot_pct $worst]
}

# the model bench sources this file for its procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    macro::prepare
    switch -- [lindex $argv 0] {
        spectrum {macro::spectrum}
        tuning {macro::tuning}
        sweep {macro::sweep}
        pindc {macro::pindc}
        agcstep {macro::agcstep}
        default {macro::fail "usage: tclsh bench/macro.tcl spectrum|tuning|sweep|pindc|agcstep"}
    }
}
