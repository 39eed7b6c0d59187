#!/usr/bin/env tclsh
# Draws an xschem schematic and symbol from a draft subcircuit: every device
# terminal gets a net label, so the drawing needs no wires.
#   tclsh tools/sch_draft.tcl cells/CELL.draft xschem/
# Draft lines: ".subckt CELL PORT..", "* group name", "*.dir PORT in|out",
# "xNAME d g s b nfet_01v8|pfet_01v8 l=L w=W ; reason" and
# "xNAME top bottom cap_mim_m3_1 w=W l=L ; reason".

proc fmt {value} {
    return [format %.4g $value]
}

proc header {} {
    return "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc label {x y net} {
    global labels
    incr labels
    return "C {lab_pin.sym} $x $y 0 0 {name=l$labels sel=true lab=$net}\n"
}

proc mos {x y name model d g s b l w} {
    set ad [fmt [expr {$w * 0.29}]]
    set pd [fmt [expr {2 * ($w + 0.29)}]]
    set out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$l W=$w nf=1 mult=1 ad=$ad as=$ad pd=$pd ps=$pd nrd=0 nrs=0 sa=0 sb=0 sd=0 model=$model spiceprefix=X}\n"
    # pfet symbols have the source on top
    if {[string match pfet* $model]} {
        append out [label [expr {$x + 20}] [expr {$y - 30}] $s]
        append out [label [expr {$x + 20}] [expr {$y + 30}] $d]
    } else {
        append out [label [expr {$x + 20}] [expr {$y - 30}] $d]
        append out [label [expr {$x + 20}] [expr {$y + 30}] $s]
    }
    append out [label [expr {$x - 20}] $y $g]
    append out [label [expr {$x + 20}] $y $b]
    return $out
}

proc mim {x y name top bottom l w} {
    set out "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}\n"
    append out [label $x [expr {$y - 30}] $top]
    append out [label $x [expr {$y + 30}] $bottom]
    return $out
}

proc text {x y words} {
    return "T {$words} $x $y 0 0 0.2 0.2 {}\n"
}

proc draw {draft folder} {
    global labels
    set labels 0
    set channel [open $draft r]
    set lines [split [read $channel] \n]
    close $channel

    set cell ""
    set ports {}
    array set direction {}
    set body ""
    set column -1
    set row 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match -nocase .subckt* $line]} {
            set cell [lindex $line 1]
            set ports [lrange $line 2 end]
            continue
        }
        if {[string match -nocase .ends* $line]} break
        if {[regexp {^\*\.dir\s+(\S+)\s+(\S+)} $line -> port dir]} {
            set direction($port) $dir
            continue
        }
        if {[regexp {^\*\s*(.*)$} $line -> group]} {
            incr column
            set row 0
            append body [text [expr {$column * 420}] -60 $group]
            continue
        }
        set reason ""
        regexp {;\s*(.*)$} $line -> reason
        regsub {\s*;.*$} $line "" line
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        array unset size
        foreach field $fields {
            if {[regexp {^([lw])=(.*)$} $field -> key value]} {
                set size($key) $value
            }
        }
        if {$column < 0} {set column 0}
        set x [expr {$column * 420 + 60}]
        set y [expr {$row * 140 + 40}]
        if {[lindex $fields 3] eq "cap_mim_m3_1"} {
            lassign $fields - top bottom
            append body [mim $x $y C$name $top $bottom $size(l) $size(w)]
        } else {
            lassign $fields - d g s b model
            append body [mos $x $y M$name $model $d $g $s $b $size(l) $size(w)]
        }
        if {$reason ne ""} {
            append body [text [expr {$x + 90}] [expr {$y - 10}] $reason]
        }
        incr row
    }
    if {$cell eq ""} {
        error "$draft: no .subckt line"
    }

    set schematic [header]
    append schematic [text 0 -140 "first drawn by tools/sch_draft.tcl from cells/$cell.draft"]
    set y -260
    foreach port $ports {
        set dir inout
        if {[info exists direction($port)]} {set dir $direction($port)}
        set symbol [dict get {in ipin out opin inout iopin} $dir]
        append schematic "C {$symbol.sym} -200 $y 0 0 {name=p[incr labels] lab=$port}\n"
        incr y 20
    }
    append schematic $body
    set channel [open [file join $folder $cell.sch] w]
    puts -nonewline $channel $schematic
    close $channel

    # symbol: inputs left, the rest right
    set count [llength $ports]
    set height [expr {($count + 1) * 20}]
    set symbol "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append symbol "L 4 -80 0 80 0 {}\nL 4 -80 $height 80 $height {}\nL 4 -80 0 -80 $height {}\nL 4 80 0 80 $height {}\n"
    append symbol "T {@symname} -60 -24 0 0 0.3 0.3 {}\nT {@name} -60 [expr {$height + 4}] 0 0 0.25 0.25 {}\n"
    set left 20
    set right 20
    foreach port $ports {
        set dir inout
        if {[info exists direction($port)]} {set dir $direction($port)}
        if {$dir eq "in"} {
            append symbol "B 5 -82.5 [expr {$left - 2.5}] -77.5 [expr {$left + 2.5}] {name=$port dir=in}\n"
            append symbol "T {$port} -74 [expr {$left - 6}] 0 0 0.15 0.15 {}\n"
            incr left 20
        } else {
            append symbol "B 5 77.5 [expr {$right - 2.5}] 82.5 [expr {$right + 2.5}] {name=$port dir=$dir}\n"
            append symbol "T {$port} 74 [expr {$right - 6}] 0 1 0.15 0.15 {}\n"
            incr right 20
        }
    }
    set channel [open [file join $folder $cell.sym] w]
    puts -nonewline $channel $symbol
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/sch_draft.tcl DRAFT FOLDER"
        exit 2
    }
    draw {*}$argv
}
