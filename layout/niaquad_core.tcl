# niaquad_core: two allpass sections and their capacitors
# run from build/layout: magic -dnull -noconsole -rcfile $MAGICRC ../../layout/niaquad_core.tcl

# devices of one section, with the schematic's net names: name type w l units drain gate source bulk
# a resistor (type r) gives its terminals as drain and source and its length as l; rd and rr are drawn
# as segments in series, and the pair's degeneration resistor (Rrs) is rg beside the replica source rs
# nets that are not section ports are local to the section
set devices {
    pr     p 32    2      2 IBP IBP VDD VDD
    qr     p 8     1      1 IBQ IBQ VDD VDD
    qa     p 8     1      1 net1 IBQ VDD VDD
    qn     n 4     2      1 net1 net1 VSS VSS
    qb     p 8     1      1 VCN IBQ VDD VDD
    vcn    n 1     4      1 VCN VCN VSS VSS
    vcp    p 1     1      1 VCP VCP VDD VDD
    qc     n 4     2      1 VCP net1 VSS VSS
    pz     p 192   2      6 net2 IBP VDD VDD
    pzc    p 24    0.5    2 Z VSS net2 net2
    pbp    p 32    2      2 net3 IBP VDD VDD
    d2p    n 40    1      2 net3 net3 IQ VSS
    d1p    n 40    1      2 IQ IQ VSS VSS
    pfp    p 64    2      4 net4 IBP VDD VDD
    mfp    n 40    1      2 net4 net3 P VSS
    msp    n 40    1      2 P P VSS VSS
    cgp    p 4     0.5    1 net5 VSS net4 net4
    nfp    n 40    1      2 net5 net5 VSS VSS
    pbn    p 32    2      2 net6 IBP VDD VDD
    d2n    n 40    1      2 net6 net6 net7 VSS
    d1n    n 40    1      2 net7 net7 VSS VSS
    pfn    p 64    2      4 net8 IBP VDD VDD
    mfn    n 40    1      2 net8 net6 N VSS
    msn    n 40    1      2 N N VSS VSS
    cgn    p 4     0.5    1 net9 VSS net8 net8
    nfn    n 40    1      2 net9 net9 VSS VSS
    st1    n 20    1      1 net15 IQ VSS VSS
    st2    n 20    1      1 net28 IQ VSS VSS
    zp1    n 40    1      2 Z P VSS VSS
    zp2    n 40    1      2 Z net5 VSS VSS
    zn1    n 40    1      2 Z N VSS VSS
    zn2    n 40    1      2 Z N VSS VSS
    zn3    n 40    1      2 Z net9 VSS VSS
    zn4    n 40    1      2 Z net9 VSS VSS
    tp     p 40    0.5    2 net10 net10 VDD VDD
    tr     n 16    2      1 net10 ITAIL VSS VSS
    tail1  p 60    0.5    3 net11 net10 VDD VDD
    g1     p 40    0.25   2 net15 Z net11 net11
    tail2  p 60    0.5    3 net12 net10 VDD VDD
    g2     p 40    0.25   2 net28 VR net12 net12
    t      n 16    2      1 ITAIL ITAIL VSS VSS
    p1     p 20    1      2 net13 net14 VDD VDD
    c1     p 20    0.5    2 net14 VCP net13 VDD
    f1     n 20    0.5    1 net14 VCN net15 VSS
    s1     n 55    4      3 net15 ITAIL VSS VSS
    o1     p 100   1     10 net16 net14 VDD VDD
    oc1    p 100   0.5   10 OUTA VCP net16 VDD
    onc1   n 100   1     10 OUTA VCN net38 VSS
    on1    n 100   2     10 net38 net35 VSS VSS
    xp1    p 10    1      1 net17 net14 VDD VDD
    xpc1   p 10    0.5    1 XP VCP net17 VDD
    xpc2   n 10    1      1 XP VCN net18 VSS
    xp2    n 10    2      1 net18 net35 VSS VSS
    dp1    p 20    1      2 net19 net14 VDD VDD
    dpc1   p 20    0.5    2 DP VCP net19 VDD
    dpc2   n 20    1      2 DP VCN net20 VSS
    dp2    n 20    2      2 net20 net35 VSS VSS
    k1     p 20    1      2 net21 net14 VDD VDD
    kc1    p 20    0.5    2 net22 VCP net21 VDD
    nc1    n 20    1      2 net22 VCN net23 VSS
    n1     n 20    2      2 net23 net22 VSS VSS
    sp     p 10    1      1 net24 net14 VDD VDD
    spc    p 10    0.5    1 S VCP net24 VDD
    snc    n 10    1      1 S VCN net25 VSS
    sn     n 10    2      1 net25 net35 VSS VSS
    p2     p 20    1      2 net26 net27 VDD VDD
    c2     p 20    0.5    2 net27 VCP net26 VDD
    f2     n 20    0.5    1 net27 VCN net28 VSS
    s2     n 55    4      3 net28 ITAIL VSS VSS
    o2     p 100   1     10 net29 net27 VDD VDD
    oc2    p 100   0.5   10 OUTB VCP net29 VDD
    onc2   n 100   1     10 OUTB VCN net39 VSS
    on2    n 100   2     10 net39 net22 VSS VSS
    xn1    p 10    1      1 net30 net27 VDD VDD
    xnc1   p 10    0.5    1 XN VCP net30 VDD
    xnc2   n 10    1      1 XN VCN net31 VSS
    xn2    n 10    2      1 net31 net22 VSS VSS
    dm1    p 20    1      2 net32 net27 VDD VDD
    dmc1   p 20    0.5    2 DM VCP net32 VDD
    dmc2   n 20    1      2 DM VCN net33 VSS
    dm2    n 20    2      2 net33 net22 VSS VSS
    k2     p 20    1      2 net34 net27 VDD VDD
    kc2    p 20    0.5    2 net35 VCP net34 VDD
    nc2    n 20    1      2 net35 VCN net36 VSS
    n2     n 20    2      2 net36 net35 VSS VSS
    corr   n 20    2      1 Z S net37 VSS
    rs     p 8     1      1 net40 IBQ VDD VDD
    rc     n 80    2      4 net40 net40 net41 VSS
    swp    p 1     0.5    1 S RUN net40 VDD
    swn    n 1     0.5    1 S net42 net40 VSS
    ip     p 1     0.35   1 net42 RUN VDD VDD
    in     n 0.42  0.35   1 net42 RUN VSS VSS
    rg     r 1     8      1 net12 - net11 VSS
    rd1    r 1     20     1 VSS - rd1 VSS
    rd2    r 1     20     1 rd1 - rd2 VSS
    rd3    r 1     20     1 rd2 - rd3 VSS
    rd4    r 1     20     1 rd3 - rd4 VSS
    rd5    r 1     20     1 rd4 - rd5 VSS
    rd6    r 1     20     1 rd5 - rd6 VSS
    rd7    r 1     20     1 rd6 - rd7 VSS
    rd8    r 1     20     1 rd7 - rd8 VSS
    rd9    r 1     20     1 rd8 - rd9 VSS
    rd10   r 1     20     1 rd9 - rd10 VSS
    rd11   r 1     20     1 rd10 - rd11 VSS
    rd12   r 1     20     1 rd11 - rd12 VSS
    rd13   r 1     20     1 rd12 - rd13 VSS
    rd14   r 1     20     1 rd13 - rd14 VSS
    rd15   r 1     20     1 rd14 - rd15 VSS
    rd16   r 1     20     1 rd15 - rd16 VSS
    rd17   r 1     20     1 rd16 - rd17 VSS
    rd18   r 1     20     1 rd17 - rd18 VSS
    rd19   r 1     20     1 rd18 - rd19 VSS
    rd20   r 1     20     1 rd19 - rd20 VSS
    rd21   r 1     20     1 rd20 - rd21 VSS
    rd22   r 1     20     1 rd21 - net37 VSS
    rr1    r 1     22     1 VSS - rr1 VSS
    rr2    r 1     22     1 rr1 - rr2 VSS
    rr3    r 1     22     1 rr2 - rr3 VSS
    rr4    r 1     22     1 rr3 - rr4 VSS
    rr5    r 1     22     1 rr4 - net41 VSS
    rpr    p 8     1      1 IBR IBR VDD VDD
    rpb2   p 8     1      1 tr1 IBR VDD VDD
    rmb    n 32    1      2 tr1 tr1 tr2 VSS
    rmc    n 10    1      1 tr2 tr2 VSS VSS
    rpb1   p 8     1      1 tr3 IBR VDD VDD
    rm1    n 4     1      1 tr3 tr1 VR VSS
    rm2    n 2     2      1 VR tr3 VSS VSS
    rpa    p 8     3      1 tr4 IBR VDD VDD
    rfa    n 1     5      1 tr4 tr4 VR VSS
    rra    n 1.6   2.8    1 Z tr4 VR VSS
    rrb    n 1.2   2.8    1 Z tr5 VR VSS
    rpb    p 8     3      1 tr5 IBR VDD VDD
    rfb    n 1     5      1 tr5 tr5 Z VSS
}

# integrator units of one section: name w l top bottom
set capacitors {
    cs1 50 50 S VSS
    cs2 50 50 S VSS
    cs3 50 50 S VSS
    cs4 50 50 S VSS
    cs5 50 50 S VSS
}

# section ports on the core's nets
set ports(1) {P P1 N N1 OUTA OUT0 OUTB OUT180 XP P2 XN N2 DP D0 DM D180
    IBP IBP1 IBQ IBQ1 IBR IBR1 ITAIL ITL1 S S1}
set ports(2) {P P2 N N2 OUTA OUT90 OUTB OUT270 XP X2P XN X2N DP D90 DM D270
    IBP IBP2 IBQ IBQ2 IBR IBR2 ITAIL ITL2 S S2}
set shared {VDD VSS RUN}
set core_ports {VDD VSS OUT0 OUT90 OUT180 OUT270 D0 D90 D180 D270 P1 N1 N2 X2P X2N
    IBP1 IBQ1 IBR1 ITL1 IBP2 IBQ2 IBR2 ITL2 RUN S1 S2}

# rows, top to bottom; the units of the two sections alternate in pairs, AB BA AB, and the units of a
# braced group are spread among each other about the group's middle
set rows {
    {pb bias mirrors and the replica source} {pr qr qa qb vcp rs pbp pfp pbn pfn rpr rpb2 rpb1 rpa rpb}
    {pz z source and its cascode} {pz pzc}
    {pt tails, pair and fold common-gates} {tp tail1 tail2 g1 g2 cgp cgn}
    {pc cascodes of the bank diodes and the pin sources} {{c1 kc1 oc1 oc2 kc2 c2}}
    {po bank diodes and pin sources} {{p1 k1 o1 o2 k2 p2}}
    {pk copy bank, sense copy, preset switch and inverter} {xp1 xn1 xpc1 xnc1 dp1 dm1 dpc1 dmc1 sp spc swp ip}
    {lp translinear loops and standing sinks} {d1p d2p mfp msp nfp st1 st2 d1n d2n mfn msn nfn}
    {zm z mirrors} {zp1 zp2 zn1 zn2 zn3 zn4}
    {nk folds, tail sinks and sense sink} {tr t f1 f2 s1 s2 snc sn}
    {nc cascodes of the NMOS bank and the pin sinks} {{xpc2 dpc2 nc2 onc1 onc2 nc1 dmc2 xnc2}}
    {no NMOS bank diodes and pin sinks} {{xp2 dp2 n2 on1 on2 n1 dm2 xn2}}
    {nx z correction, replica diode, preset switch and cascode bias} {corr rc swn in qn qc vcn}
    {nr transresistor} {rmb rmc rm1 rm2 rfa rra rrb rfb}
    {rr resistors} {rg rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19
        rd20 rd21 rd22 rr1 rr2 rr3 rr4 rr5}
}

# the eight units of C, common-centroid: ABBA over BAAB
set array {{A B B A} {B A A B}}
set array_net {A N1 B N2}

# the integrator units below it by section, section 1 outside and section 2 inside
set low_array {{1 2 2 1} {1 2 2 1} {1 2 - -}}

# wiring pitches (um)
set track_pitch 0.6
set trunk_pitch 1.6
set track_space 0.6
set unit_gap(n) 0.4
set unit_gap(p) 1.4
set unit_gap(r) 1.0

proc r2 {x} { return [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# one unit device in its own guard ring, generated once per size in a scratch cell
proc unit_cell {type w l} {
    global unit_cells
    set key "$type $w $l"
    if {![info exists unit_cells($key)]} {
        load scratch -silent
        box 0 0 0 0
        if {$type eq "r"} {
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 u l $l \
                guard 1 glc 1 grc 1 gtc 0 gbc 0 viagl 100 viagr 100
        } else {
            magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 u w $w l $l nf 1 \
                guard 1 glc 1 grc 1 gtc 0 gbc 0 topc 1 botc 0 full_metal 0 viagl 100 viagr 100
        }
        set unit_cells($key) [lindex [cellname list children scratch] end]
        select cell u
        delete
        load niaquad_core -silent
    }
    return $unit_cells($key)
}

# size and terminals of a unit placed at (x, y), from the generators' geometry
proc half_width {type w l} {
    if {$type eq "r"} { return 0.9 }
    return [expr {$l / 2.0 + 0.98}]
}

proc height {type w l} {
    if {$type eq "r"} { return [expr {$l + 5.5}] }
    return [expr {$w + 1.84}]
}

proc side {type pin} {
    if {$pin eq "g" || ($type eq "r" && $pin eq "d")} { return up }
    return down
}

proc terminals {type x y w l} {
    if {$type eq "r"} {
        return [list d [list $x [expr {$y + $l / 2.0 + 1.0}]] s [list $x [expr {$y - $l / 2.0 - 1.0}]] \
            b [list [expr {$x - 0.74}] $y]]
    }
    set sd [expr {$l / 2.0 + 0.145}]
    return [list \
        d [list [expr {$x + $sd}] [expr {$y - 0.155}]] \
        g [list $x [expr {$y + $w / 2.0 + 0.095}]] \
        s [list [expr {$x - $sd}] [expr {$y - 0.155}]] \
        b [list [expr {$x - $l / 2.0 - 0.715}] $y]]
}

proc net_of {net section} {
    global ports shared
    if {$net in $shared} { return $net }
    array set map $ports($section)
    if {[info exists map($net)]} { return $map($net) }
    return ${net}_$section
}

# section nets on the first section's side of a channel, shared nets in the middle
proc rank {net} {
    global owner first_section
    if {$owner($net) == 0} { return 1 }
    return [expr {$owner($net) == $first_section ? 0 : 2}]
}

proc by_owner {a b} {
    return [expr {[rank $a] - [rank $b]}]
}

# device table
foreach {name type w l units d g s b} $devices {
    set device($name) [list $type $w $l $units $d $g $s $b]
}

# nets on more than one row, or on a capacitor, run to a trunk
set capacitor_nets {VSS N1 N2}
foreach section {1 2} {
    foreach {name w l top bottom} $capacitors {
        lappend capacitor_nets [net_of $top $section] [net_of $bottom $section]
    }
}
foreach {title members} $rows {
    foreach name [concat {*}$members] {
        foreach section {1 2} {
            foreach net [lrange $device($name) 4 7] {
                if {$net ne "-"} { dict lappend rows_of [net_of $net $section] [lindex $title 0] }
            }
        }
    }
}
foreach {net titles} $rows_of {
    set global($net) [expr {[llength [lsort -unique $titles]] > 1 || $net in $capacitor_nets}]
}
foreach rail {VDD VSS} {
    set global($rail) 1
}

load niaquad_core -silent

# rows of units with a gate channel above and a drain, source and bulk channel below
set stubs {}
set first_section 2
set y 0.0
foreach {title members} $rows {
    set title [lindex $title 0]
    set sequence {}
    set pair 0
    foreach group $members {
        set spread {}
        set index 0
        foreach name $group {
            set units [lindex $device($name) 3]
            for {set u 0} {$u < $units} {incr u} {
                set place [expr {($u + 0.5) / $units}]
                lappend spread [list $place [expr {$place > 0.5 ? -$index : $index}] $name]
            }
            incr index
            lappend placed_names $name
        }
        foreach unit [lsort -real -index 0 [lsort -integer -index 1 $spread]] {
            set name [lindex $unit 2]
            if {[incr pair] % 2} {
                lappend sequence [list $name 1] [list $name 2]
            } else {
                lappend sequence [list $name 2] [list $name 1]
            }
        }
    }
    lassign $device([lindex $sequence 0 0]) type w_first l_first units_first
    lassign $device([lindex $sequence end 0]) - w_last l_last units_last
    set dummy_rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    if {$type ne "r"} {
        set sequence [linsert $sequence 0 [list dummy [expr {$w_first / $units_first}] $l_first]]
        lappend sequence [list dummy [expr {$w_last / $units_last}] $l_last]
    }

    # unit sizes and nets
    set placed {}
    set row_height 0.0
    foreach entry $sequence {
        lassign $entry name section l_dummy
        if {$name eq "dummy"} {
            set wu $section
            set lu $l_dummy
            set nets [list d $dummy_rail g $dummy_rail s $dummy_rail b $dummy_rail]
            set owner($dummy_rail) 0
        } else {
            lassign $device($name) type w lu units d g s b
            set wu [expr {$type eq "r" ? $w : $w / double($units)}]
            set nets {}
            foreach pin {d g s b} net [list $d $g $s $b] {
                if {$net eq "-"} continue
                set net [net_of $net $section]
                lappend nets $pin $net
                if {![info exists owner($net)]} {
                    set owner($net) [expr {$net in $shared ? 0 : $section}]
                }
            }
        }
        lappend placed [list [r2 $wu] $lu $nets]
        set row_height [expr {max($row_height, [height $type $wu $lu])}]
    }

    # unit places; a net on both sides of this row alone joins its two tracks by a metal3 jumper at its
    # first gate or upper resistor end, and a net on more than one row runs on to its trunk
    set x 0.0
    set places {}
    set spans [dict create]
    foreach unit $placed {
        lassign $unit wu lu nets
        set half [half_width $type $wu $lu]
        set x [r2 [expr {$x + $half}]]
        lappend places $x
        foreach {pin place} [terminals $type $x 0.0 $wu $lu] {
            if {![dict exists $nets $pin]} continue
            dict lappend spans [dict get $nets $pin],[side $type $pin] [r2 [lindex $place 0]]
        }
        set x [expr {$x + $half + $unit_gap($type)}]
    }
    set row_end($title) $x
    foreach key [dict keys $spans] {
        lassign [split $key ,] net side
        if {$side eq "up" && !$global($net) && [dict exists $spans $net,down]} {
            set jumper_x($net) [lindex [dict get $spans $key] 0]
            dict lappend spans $net,down $jumper_x($net)
        }
    }

    # tracks: gate nets above the row, the rest below; each section's nets keep together, on the side
    # that alternates from row to row, with the shared nets between them, and nets that do not overlap
    # share a track
    set first_section [expr {$first_section == 1 ? 2 : 1}]
    foreach side {up down} {
        set nets_of_side {}
        foreach key [dict keys $spans] {
            lassign [split $key ,] net key_side
            if {$key_side eq $side} { lappend nets_of_side $net }
        }
        set levels($side) {}
        foreach net [lsort -command by_owner $nets_of_side] {
            set xs [dict get $spans $net,$side]
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set high [expr {$global($net) ? 1e9 : [tcl::mathfunc::max {*}$xs] + 0.2}]
            set level 0
            foreach taken $levels($side) {
                set free 1
                foreach {a b} $taken {
                    if {$low < $b + $track_space && $high > $a - $track_space} { set free 0 }
                }
                if {$free} break
                incr level
            }
            if {$level == [llength $levels($side)]} { lappend levels($side) {} }
            lset levels($side) $level [concat [lindex $levels($side) $level] $low $high]
            set level_of($net,$side) $level
        }
    }
    set row_center [expr {$y - 1.6 - [llength $levels(up)] * $track_pitch - $row_height / 2.0}]
    set y_bottom_track [expr {$row_center - $row_height / 2.0 - 0.8}]
    foreach key [array names level_of] {
        lassign [split $key ,] net side
        if {$side eq "up"} {
            set track($net,$title,up) [expr {$y - 0.8 - $level_of($key) * $track_pitch}]
        } else {
            set track($net,$title,down) [expr {$y_bottom_track - $level_of($key) * $track_pitch}]
        }
    }
    array unset level_of

    # units
    foreach unit $placed x $places {
        lassign $unit wu lu nets
        set cell [unit_cell $type $wu $lu]
        box ${x}um [r2 $row_center]um ${x}um [r2 $row_center]um
        getcell $cell child 0 0 parent ${x}um [r2 $row_center]um
        foreach {pin place} [terminals $type $x [r2 $row_center] $wu $lu] {
            lassign $place xt yt
            if {![dict exists $nets $pin]} continue
            lappend stubs [list [dict get $nets $pin] $title [side $type $pin] [r2 $xt] $yt]
        }
    }
    set y [expr {$y_bottom_track - ([llength $levels(down)] - 1) * $track_pitch - 1.4}]
}
if {[lsort $placed_names] ne [lsort [array names device]]} {
    error "rows and device table differ"
}
set y_bottom $y

# trunks on metal3 right of the rows: section 1's nets, the shared ones, and section 2's in mirror order, so
# that each net's neighbours are alike in both sections and no net runs beside the other section's
foreach {name type w l units d g s b} $devices {
    foreach net [list $d $g $s $b] {
        set net1 [net_of $net 1]
        set net2 [net_of $net 2]
        if {$net ne "-" && $net1 ne $net2 && ![info exists counterpart($net1)] && ![info exists counterpart($net2)]} {
            set counterpart($net1) $net2
            set counterpart($net2) $net1
        }
    }
}
set left {}
set middle {}
set right {}
foreach stub $stubs {
    set net [lindex $stub 0]
    if {!$global($net) || $net in [concat $left $middle $right]} continue
    if {![info exists counterpart($net)] || $counterpart($net) in [concat $left $right]} {
        lappend middle $net
        continue
    }
    set first [expr {$owner($net) == 1 ? $net : $counterpart($net)}]
    lappend left $first
    set right [linsert $right 0 $counterpart($first)]
}
set trunk_nets [concat $left $middle $right]
set x_trunk [expr {[tcl::mathfunc::max {*}[lmap {title x} [array get row_end] {set x}]] + 2.0}]
foreach net $trunk_nets {
    set trunk_x($net) $x_trunk
    set x_trunk [expr {$x_trunk + $trunk_pitch}]
}

# metal1 stubs from each terminal to its track, metal2 tracks to the trunk
foreach stub $stubs {
    lassign $stub net title side xt yt
    set yk $track($net,$title,$side)
    rect m1 [expr {$xt - 0.115}] [expr {min($yt, $yk)}] [expr {$xt + 0.115}] [expr {max($yt, $yk)}]
    via1 $xt $yk
    dict lappend track_x "$net,$title,$side" $xt
}
foreach key [dict keys $track_x] {
    lassign [split $key ,] net title side
    set xs [dict get $track_x $key]
    set yk $track($net,$title,$side)
    if {[info exists jumper_x($net)]} {
        lappend xs $jumper_x($net)
        via2 $jumper_x($net) $yk
        lappend jumper_y($net) $yk
    }
    set x_low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x_high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[info exists trunk_x($net)]} {
        set x_high [expr {$trunk_x($net) + 0.25}]
        via2 $trunk_x($net) $yk
        lappend trunk_y($net) $yk
    }
    rect m2 $x_low [expr {$yk - 0.16}] $x_high [expr {$yk + 0.16}]
    set track_end($net) [list $x_low $yk]
}

# capacitors: metal3 bottom plate, mimcap, metal4 top plate
proc mim {x y w l} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
}

# metal4 wire from a point to a trunk, landing with via3
proc to_trunk {net x y} {
    global trunk_x trunk_y
    rect m4 [expr {$trunk_x($net) - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    via3 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

set unit 50.0
set gap 6.0
set pitch [expr {$unit + $gap}]
set x0 [expr {$x_trunk + 8.0}]
set y_array_top -4.0
set y_n1 [expr {$y_array_top + 2.0}]
set y_n2 [expr {$y_array_top - 2 * $pitch - 2.0 + $gap}]

# array of eight units on one VSS sheet
set sheet_bottom [expr {$y_array_top - 2 * $pitch + $gap - 1.0}]
rect m3 [expr {$x0 - 4.0}] $sheet_bottom [expr {$x0 + 4 * $pitch - $gap + 1.0}] [expr {$y_array_top + 1.0}]
via3 [expr {$x0 - 2.0}] [expr {$y_array_top - $pitch}]
to_trunk VSS [expr {$x0 - 2.0}] [expr {$y_array_top - $pitch}]
foreach row {0 1} {
    foreach column {0 1 2 3} {
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y_array_top - $row * $pitch - $unit}]
        mim $x $y $unit $unit
        set net [dict get $array_net [lindex $array $row $column]]
        set xc [expr {$x + $unit / 2.0}]
        set yc [expr {$y + $unit / 2.0}]
        if {$row == 0 && $net eq "N1"} {
            rect m4 [expr {$xc - 0.5}] $yc [expr {$xc + 0.5}] $y_n1
        } elseif {$row == 1 && $net eq "N2"} {
            rect m4 [expr {$xc - 0.5}] $y_n2 [expr {$xc + 0.5}] $yc
        } else {
            # inner units reach their bus through the gap beside them
            set x_gap [expr {$column == 1 ? $x - $gap / 2.0 : $x + $unit + $gap / 2.0}]
            if {$net eq "N2"} { set x_gap [expr {$x0 + 2 * $pitch - $gap / 2.0}] }
            set y_end [expr {$net eq "N1" ? $y_n1 : $y_n2}]
            rect m4 [expr {min($xc, $x_gap) - 0.5}] [expr {$yc - 0.5}] [expr {max($xc, $x_gap) + 0.5}] [expr {$yc + 0.5}]
            rect m4 [expr {$x_gap - 0.5}] [expr {min($yc, $y_end)}] [expr {$x_gap + 0.5}] [expr {max($yc, $y_end)}]
        }
    }
}
foreach net {N1 N2} y_bus [list $y_n1 $y_n2] {
    rect m4 $x0 [expr {$y_bus - 0.5}] [expr {$x0 + 4 * $pitch - $gap}] [expr {$y_bus + 0.5}]
    to_trunk $net $x0 $y_bus
}

# integrator units on their own VSS sheet; each joins its section's metal4 bus in the gap toward the
# middle, and the buses leave below the block, the leftmost highest
set y_low_top [expr {$y_n2 - 4.0}]
set low_rows [llength $low_array]
set low_bottom [expr {$y_low_top - $low_rows * $pitch + $gap}]
rect m3 [expr {$x0 - 4.0}] [expr {$low_bottom - 1.0}] [expr {$x0 + 4 * $pitch - $gap + 1.0}] [expr {$y_low_top + 1.0}]
via3 [expr {$x0 - 2.0}] [expr {$y_low_top - $pitch}]
to_trunk VSS [expr {$x0 - 2.0}] [expr {$y_low_top - $pitch}]
foreach section {1 2} {
    set count($section) 0
}
set row 0
foreach row_sections $low_array {
    foreach section $row_sections column {0 1 2 3} {
        if {$section eq "-"} continue
        incr count($section)
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y_low_top - $row * $pitch - $unit}]
        mim $x $y $unit $unit
        set x_gap [expr {$x0 + ($column < 2 ? $column + 1 : $column) * $pitch - $gap / 2.0}]
        set yc [expr {$y + $unit / 2.0}]
        rect m4 [expr {min($x + $unit / 2.0, $x_gap) - 0.5}] [expr {$yc - 0.5}] \
            [expr {max($x + $unit / 2.0, $x_gap) + 0.5}] [expr {$yc + 0.5}]
        set bus_net($x_gap) [net_of [lindex $capacitors 3] $section]
        lappend bus_top($x_gap) $yc
    }
    incr row
}
foreach section {1 2} {
    if {$count($section) != [llength $capacitors] / 5} {
        error "section $section has $count($section) integrator units"
    }
}
set y_wire [expr {$low_bottom - 4.0}]
foreach x_gap [lsort -real [array names bus_net]] {
    set y_high [tcl::mathfunc::max {*}$bus_top($x_gap)]
    rect m4 [expr {$x_gap - 0.5}] [expr {$y_wire - 0.5}] [expr {$x_gap + 0.5}] [expr {$y_high + 0.5}]
    to_trunk $bus_net($x_gap) $x_gap $y_wire
    set y_wire [expr {$y_wire - 2.0}]
}

# trunks, with a VSS shield between neighbours; the shields join on metal4 below the rows
set y_shield [expr {$y_bottom - 2.0}]
set x_first [tcl::mathfunc::min {*}[lmap net $trunk_nets {set trunk_x($net)}]]
set x_last [tcl::mathfunc::max {*}[lmap net $trunk_nets {set trunk_x($net)}]]
rect m4 [expr {$x_first - 0.3}] [expr {$y_shield - 0.3}] [expr {$x_last + 0.3}] [expr {$y_shield + 0.3}]
via3 $trunk_x(VSS) $y_shield
lappend trunk_y(VSS) $y_shield
foreach net $trunk_nets {
    set x_shield [expr {$trunk_x($net) + $trunk_pitch / 2.0}]
    if {$x_shield > $x_last} continue
    rect m3 [expr {$x_shield - 0.15}] [expr {$y_shield - 0.2}] [expr {$x_shield + 0.15}] 1.0
    via3 $x_shield $y_shield
}
foreach net $trunk_nets {
    set ys $trunk_y($net)
    rect m3 [expr {$trunk_x($net) - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.35}] \
        [expr {$trunk_x($net) + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
}
foreach net [array names jumper_x] {
    set ys $jumper_y($net)
    rect m3 [expr {$jumper_x($net) - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$jumper_x($net) + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# port labels on metal
set index 0
foreach net $core_ports {
    incr index
    if {[info exists trunk_x($net)]} {
        set ys $trunk_y($net)
        set yl [tcl::mathfunc::max {*}$ys]
        box [r2 [expr {$trunk_x($net) - 0.2}]]um [r2 [expr {$yl - 0.16}]]um [r2 [expr {$trunk_x($net) + 0.2}]]um [r2 [expr {$yl + 0.16}]]um
        label $net c metal3
    } else {
        lassign $track_end($net) xl yl
        box [r2 $xl]um [r2 [expr {$yl - 0.16}]]um [r2 [expr {$xl + 0.4}]]um [r2 [expr {$yl + 0.16}]]um
        label $net c metal2
    }
    port make $index
}

select top cell
puts "niaquad_core: [box size] (internal units)"
writeall force niaquad_core {*}[lsort -unique [lmap {key cell} [array get unit_cells] {set cell}]]
file mkdir ../gds
gds write ../gds/niaquad_core.gds
quit -noprompt
