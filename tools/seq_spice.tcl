#!/usr/bin/env tclsh
# Writes the synthesised sequencer as a SPICE subcircuit of the kit's standard cells, with the pins of
# the co-simulation link, and appends the subcircuits of the cells it uses from the kit's cell library.
#   tclsh tools/seq_spice.tcl NETLIST.v CELLS.spice OUT.spice

namespace eval seqspice {
    variable ports {VDD VSS CLK PD AMP_OK BIAS_EN RUN READY}
    variable supplies {VGND VSS VNB VSS VPB vpwr VPWR vpwr}
}

proc seqspice::fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

proc seqspice::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# a Verilog identifier as a SPICE node: lower case, since SPICE is not case sensitive
proc seqspice::node {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
}

# cell instances of the one module: {cell instance {pin net ...}}
proc seqspice::parse_netlist {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all {//[^\n]*} $text {} text
    if {[regexp -all {\mmodule\M} $text] != 1} {
        fail "the netlist must hold exactly one module"
    }
    if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> top portlist body]} {
        fail "no module found in the netlist"
    }
    if {[regexp {\massign\M} $body]} {
        fail "the netlist has assign statements; write it with splitnets and without buffers removed"
    }
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\M} $statement]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            fail "unread statement in the netlist: $statement"
        }
        set pins {}
        foreach connection [regexp -all -inline {\.\w+\s*\([^()]*\)} $connections] {
            regexp {\.(\w+)\s*\(([^()]*)\)} $connection -> pin net
            set net [string trim $net]
            if {$net eq ""} {
                continue
            }
            if {[regexp {^\d+'} $net]} {
                fail "constant $net on $instance.$pin; map constants to tie cells"
            }
            lappend pins $pin $net
        }
        lappend instances [list $cell [node $instance] $pins]
    }
    return [list $top [regexp -all -inline {\w+} $portlist] $instances]
}

# subcircuits of the kit's library: name -> {pin list, text}
proc seqspice::parse_cells {text} {
    set cells [dict create]
    foreach {whole name pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        set start [string first $whole $text]
        set end [string first ".ends" $text $start]
        if {$end < 0} {
            fail "no .ends for $name in the cell library"
        }
        dict set cells $name [list [string trim $pins] [string range $text $start [expr {$end + 4}]]]
    }
    return $cells
}

proc seqspice::write {netlist cells out} {
    variable ports
    variable supplies
    lassign $netlist top verilog_ports instances

    # ports of the link, in its order; the logic's are the same names in lower case
    set port_nets [dict create]
    foreach port [lrange $ports 2 end] {
        set name [string tolower $port]
        if {$name ni $verilog_ports} {
            fail "the netlist has no port $name"
        }
        dict set port_nets $name $name
    }
    if {[llength $verilog_ports] != [llength $ports] - 2} {
        fail "the netlist's ports ($verilog_ports) are not those of the sequencer link"
    }

    set lines {}
    set used {}
    set nodes [dict create]
    set open 0
    foreach instance $instances {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            fail "cell $cell is not in the kit's SPICE library"
        }
        set spice_pins [lindex [dict get $cells $cell] 0]
        set nets {}
        foreach pin $spice_pins {
            if {[dict exists $supplies $pin]} {
                lappend nets [dict get $supplies $pin]
            } elseif {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
                set spice_net [node $net]
                # two Verilog nets must not become one node
                if {[dict exists $nodes $spice_net] && [dict get $nodes $spice_net] ne $net} {
                    fail "nets [dict get $nodes $spice_net] and $net both become node $spice_net"
                }
                dict set nodes $spice_net $net
                lappend nets $spice_net
            } else {
                # an output left open
                lappend nets "open[incr open]"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $spice_pins} {
                fail "$cell has no pin $pin in the kit's SPICE library"
            }
        }
        lappend lines "x$name [join $nets] $cell"
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    if {[llength $lines] == 0} {
        fail "the netlist has no cells"
    }

    set channel [open $out w]
    puts $channel "* niaquad_seq on the kit's standard cells, written by tools/seq_spice.tcl from the synthesised netlist"
    puts $channel "* $top: [llength $lines] cells"
    puts $channel ""
    puts $channel ".subckt niaquad_seq_cells [join $ports]"
    puts $channel ""
    puts $channel "* zero-volt sense of the cells' supply"
    puts $channel "vcells VDD vpwr 0"
    puts $channel ""
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends niaquad_seq_cells"
    foreach cell [lsort $used] {
        puts $channel ""
        puts $channel [lindex [dict get $cells $cell] 1]
    }
    close $channel
    return [llength $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh tools/seq_spice.tcl NETLIST.v CELLS.spice OUT.spice"
    }
    lassign $argv verilog library out
    set netlist [seqspice::parse_netlist [seqspice::read_text $verilog]]
    set cells [seqspice::parse_cells [seqspice::read_text $library]]
    file mkdir [file dirname $out]
    set count [seqspice::write $netlist $cells $out.tmp]
    file rename -force $out.tmp $out
    puts "seq_spice: $count cells into $out"
}
