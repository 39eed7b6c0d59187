# niaquad_core: two allpass sections and their capacitors
# run from build/layout: magic -dnull -noconsole -rcfile $MAGICRC ../../layout/niaquad_core.tcl

# devices of one section, with the schematic's net names: name type w l units drain gate source bulk
# a resistor (type r) gives its terminals as drain and source and its length as l; rd is eight segments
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
    pzb    p 4     4      1 VCPZ VCPZ VDD VDD
    pzn    n 40    1      2 VCPZ net4 VSS VSS
    pz     p 190   2     10 net2 IBP VDD VDD
    pzc    p 190   0.5   10 Z VCPZ net2 VDD
    pbp    p 32    2      2 net3 IBP VDD VDD
    d2p    n 40    1      2 net3 net3 net4 VSS
    d1p    n 40    1      2 net4 net4 VSS VSS
    pfp    p 64    2      4 net5 IBP VDD VDD
    mfp    n 40    1      2 net5 net3 P VSS
    msp    n 40    1      2 P P VSS VSS
    cgp    p 4     0.5    1 net6 VSS net5 net5
    nfp    n 40    1      2 net6 net6 VSS VSS
    pbn    p 32    2      2 net7 IBP VDD VDD
    d2n    n 40    1      2 net7 net7 net8 VSS
    d1n    n 40    1      2 net8 net8 VSS VSS
    pfn    p 64    2      4 net9 IBP VDD VDD
    mfn    n 40    1      2 net9 net7 N VSS
    msn    n 40    1      2 N N VSS VSS
    cgn    p 4     0.5    1 net10 VSS net9 net9
    nfn    n 40    1      2 net10 net10 VSS VSS
    zp1    n 40    1      2 Z P VSS VSS
    zp2    n 40    1      2 Z net6 VSS VSS
    zn1    n 40    1      2 Z N VSS VSS
    zn2    n 40    1      2 Z N VSS VSS
    zn3    n 40    1      2 Z net10 VSS VSS
    zn4    n 40    1      2 Z net10 VSS VSS
    tp     p 40    0.5    2 net11 net11 VDD VDD
    tr     n 16    2      1 net11 ITAIL VSS VSS
    tail1  p 60    0.5    3 net12 net11 VDD VDD
    g1     p 40    0.25   2 net16 Z net12 net12
    tail2  p 60    0.5    3 net13 net11 VDD VDD
    g2     p 40    0.25   2 net29 VR net13 net13
    t      n 16    2      1 ITAIL ITAIL VSS VSS
    p1     p 20    1      1 net14 net15 VDD VDD
    c1     p 20    0.5    1 net15 VCP net14 VDD
    f1     n 20    0.5    1 net15 VCN net16 VSS
    s1     n 55    4      3 net16 ITAIL VSS VSS
    o1     p 100   1      5 net17 net15 VDD VDD
    oc1    p 100   0.5    5 OUTA VCP net17 VDD
    onc1   n 100   1      5 OUTA VCN net57 VSS
    on1    n 100   2      5 net57 net36 VSS VSS
    xp1    p 10    1      1 net18 net15 VDD VDD
    xpc1   p 10    0.5    1 XP VCP net18 VDD
    xpc2   n 10    1      1 XP VCN net19 VSS
    xp2    n 10    2      1 net19 net36 VSS VSS
    dp1    p 20    1      1 net20 net15 VDD VDD
    dpc1   p 20    0.5    1 DP VCP net20 VDD
    dpc2   n 20    1      1 DP VCN net21 VSS
    dp2    n 20    2      1 net21 net36 VSS VSS
    k1     p 20    1      1 net22 net15 VDD VDD
    kc1    p 20    0.5    1 net23 VCP net22 VDD
    nc1    n 20    1      1 net23 VCN net24 VSS
    n1     n 20    2      1 net24 net23 VSS VSS
    sf1    p 10    1      1 net25 net15 VDD VDD
    sfc1   p 10    0.5    1 s GCP net25 VDD
    sfc4   n 10    1      1 s GCN net26 VSS
    sf4    n 10    2      1 net26 net36 VSS VSS
    p2     p 20    1      1 net27 net28 VDD VDD
    c2     p 20    0.5    1 net28 VCP net27 VDD
    f2     n 20    0.5    1 net28 VCN net29 VSS
    s2     n 55    4      3 net29 ITAIL VSS VSS
    o2     p 100   1      5 net30 net28 VDD VDD
    oc2    p 100   0.5    5 OUTB VCP net30 VDD
    onc2   n 100   1      5 OUTB VCN net58 VSS
    on2    n 100   2      5 net58 net23 VSS VSS
    xn1    p 10    1      1 net31 net28 VDD VDD
    xnc1   p 10    0.5    1 XN VCP net31 VDD
    xnc2   n 10    1      1 XN VCN net32 VSS
    xn2    n 10    2      1 net32 net23 VSS VSS
    dm1    p 20    1      1 net33 net28 VDD VDD
    dmc1   p 20    0.5    1 DM VCP net33 VDD
    dmc2   n 20    1      1 DM VCN net34 VSS
    dm2    n 20    2      1 net34 net23 VSS VSS
    k2     p 20    1      1 net35 net28 VDD VDD
    kc2    p 20    0.5    1 net36 VCP net35 VDD
    nc2    n 20    1      1 net36 VCN net37 VSS
    n2     n 20    2      1 net37 net36 VSS VSS
    sv1a   p 10    1      1 net38 net15 VDD VDD
    sv1b   p 10    1      1 net39 net15 net38 VDD
    sv1c   p 10    1      1 net40 net15 net39 VDD
    sv1d   p 10    1      1 net41 net15 net40 VDD
    sv1e   p 10    1      1 net42 net15 net41 VDD
    sv1f   p 10    1      1 net43 net15 net42 VDD
    sv1g   p 10    1      1 net44 net15 net43 VDD
    sv1h   p 10    1      1 net45 net15 net44 VDD
    sv1i   p 10    1      1 net46 net15 net45 VDD
    svc1   p 10    0.5    1 s VCP net46 VDD
    svc4   n 10    1      1 s VCN net47 VSS
    sv4h   n 10    2      1 net47 net36 net48 VSS
    sv4g   n 10    2      1 net48 net36 net49 VSS
    sv4f   n 10    2      1 net49 net36 net50 VSS
    sv4e   n 10    2      1 net50 net36 net51 VSS
    sv4d   n 10    2      1 net51 net36 net52 VSS
    sv4c   n 10    2      1 net52 net36 net53 VSS
    sv4b   n 10    2      1 net53 net36 net54 VSS
    sv4a   n 10    2      1 net54 net36 VSS VSS
    hi2    p 2     2      1 net55 HOLD VDD VDD
    hi1    n 1     2      1 net55 HOLD VSS VSS
    cup    p 2     0.5    1 GCP HOLD VDD VDD
    ctp    n 2     0.5    1 GCP HOLD VCP VSS
    ctq    p 2     0.5    1 GCP net55 VCP VDD
    cnq    p 2     0.5    1 GCN net55 VCN VDD
    cnp    n 2     0.5    1 GCN HOLD VCN VSS
    cdn    n 2     0.5    1 GCN net55 VSS VSS
    corr   n 4     1      1 Z s net56 VSS
    dum2   p 100   1     10 VDD net28 VDD VDD
    dum1   n 90    2      9 VSS net23 VSS VSS
    rs     r 1     8      1 net13 - net12 VSS
    rd1    r 1     20     1 VSS - rd1 VSS
    rd2    r 1     20     1 rd1 - rd2 VSS
    rd3    r 1     20     1 rd2 - rd3 VSS
    rd4    r 1     20     1 rd3 - rd4 VSS
    rd5    r 1     20     1 rd4 - rd5 VSS
    rd6    r 1     20     1 rd5 - rd6 VSS
    rd7    r 1     20     1 rd6 - rd7 VSS
    rd8    r 1     20     1 rd7 - net56 VSS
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

# capacitors of one section: name w l top bottom
set capacitors {
    cs1 50 50 s VSS
    cs2 50 50 s VSS
}

# section ports on the core's nets
set ports(1) {P P1 N N1 OUTA OUT0 OUTB OUT180 XP P2 XN N2 DP D0 DM D180
    IBP IBP1 IBQ IBQ1 IBR IBR1 ITAIL ITL1}
set ports(2) {P P2 N N2 OUTA OUT90 OUTB OUT270 XP X2P XN X2N DP D90 DM D270
    IBP IBP2 IBQ IBQ2 IBR IBR2 ITAIL ITL2}
set shared {VDD VSS HOLD}
set core_ports {VDD VSS OUT0 OUT90 OUT180 OUT270 D0 D90 D180 D270 P1 N1 N2 X2P X2N
    IBP1 IBQ1 IBR1 ITL1 IBP2 IBQ2 IBR2 ITL2 HOLD}

# rows, top to bottom; the units of the two sections alternate in pairs, AB BA AB, and the units of a
# braced group are spread among each other about the group's middle
set rows {
    {pb bias mirrors} {pr qr qa qb vcp pzb pbp pfp pbn pfn rpr rpb2 rpb1 rpa rpb}
    {pz z source and its cascode} {pz pzc}
    {pt tails, pair and fold common-gates} {tp tail1 tail2 g1 g2 cgp cgn}
    {po pin sources, their diodes and cascodes} {{c1 kc1 oc1 oc2 kc2 c2} {p1 k1 o1 o2 k2 p2}}
    {pk copy bank} {xp1 xn1 xpc1 xnc1 dp1 dm1 dpc1 dmc1 sf1 sfc1}
    {ps servo stack, its dummy load and hold switches} {sv1a sv1b sv1c sv1d sv1e sv1f sv1g sv1h sv1i svc1 dum2 hi2 cup ctq cnq}
    {lp translinear loops} {d1p d2p mfp msp nfp d1n d2n mfn msn nfn}
    {zm z mirrors} {zp1 zp2 zn1 zn2 zn3 zn4 pzn}
    {nk folds and tail sinks} {tr t f1 f2 s1 s2 sfc4 sf4}
    {no pin sinks, their diodes and cascodes} {{xpc2 dpc2 nc2 onc1 onc2 nc1 dmc2 xnc2} {xp2 dp2 n2 on1 on2 n1 dm2 xn2}}
    {ns servo sinks, their dummy load and hold switches} {svc4 sv4h sv4g sv4f sv4e sv4d sv4c sv4b sv4a dum1 hi1 ctp cnp cdn corr qn qc vcn}
    {nr transresistor} {rmb rmc rm1 rm2 rfa rra rrb rfb}
    {rr resistors} {rs rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8}
}

# the eight units of C, common-centroid: ABBA over BAAB
set array {{A B B A} {B A A B}}
set array_net {A N1 B N2}
set low_columns {{0 3} {1 2}}

# wiring pitches (um)
set track_pitch 0.6
set trunk_pitch 1.6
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

load niaquad_core -silent

# rows of units with a gate channel above and a drain, source and bulk channel below
set stubs {}
set first_section 2
set y 0.0
set row_right 0.0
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

    # tracks: gate nets above the row, the rest below; each section's nets keep together, on the side
    # that alternates from row to row, with the shared nets between them
    set top_nets {}
    set bottom_nets {}
    foreach unit $placed {
        lassign $unit wu lu nets
        foreach {pin net} $nets {
            if {[side $type $pin] eq "up"} {
                if {$net ni $top_nets} { lappend top_nets $net }
            } elseif {$net ni $bottom_nets} {
                lappend bottom_nets $net
            }
        }
    }
    set first_section [expr {$first_section == 1 ? 2 : 1}]
    set top_nets [lsort -command by_owner $top_nets]
    set bottom_nets [lsort -command by_owner $bottom_nets]
    set y_top_track [expr {$y - 0.8}]
    set row_center [expr {$y - 1.6 - [llength $top_nets] * $track_pitch - $row_height / 2.0}]
    set y_bottom_track [expr {$row_center - $row_height / 2.0 - 0.8}]
    foreach net $top_nets {
        set track($net,$title,up) $y_top_track
        set y_top_track [expr {$y_top_track - $track_pitch}]
    }
    foreach net $bottom_nets {
        set track($net,$title,down) $y_bottom_track
        set y_bottom_track [expr {$y_bottom_track - $track_pitch}]
    }

    # units
    set x 0.0
    foreach unit $placed {
        lassign $unit wu lu nets
        set half [half_width $type $wu $lu]
        set x [r2 [expr {$x + $half}]]
        set cell [unit_cell $type $wu $lu]
        box ${x}um [r2 $row_center]um ${x}um [r2 $row_center]um
        getcell $cell child 0 0 parent ${x}um [r2 $row_center]um
        foreach {pin place} [terminals $type $x [r2 $row_center] $wu $lu] {
            lassign $place xt yt
            if {![dict exists $nets $pin]} continue
            lappend stubs [list [dict get $nets $pin] $title [side $type $pin] [r2 $xt] $yt]
        }
        set x [expr {$x + $half + $unit_gap($type)}]
    }
    set row_right [expr {max($row_right, $x)}]
    set y [expr {$y_bottom_track - 1.4}]
}
if {[lsort $placed_names] ne [lsort [array names device]]} {
    error "rows and device table differ"
}
set y_bottom $y

# every net on more than one track, or on a capacitor, gets a vertical trunk on metal3
set capacitor_nets {VSS N1 N2}
foreach section {1 2} {
    foreach {name w l top bottom} $capacitors {
        lappend capacitor_nets [net_of $top $section] [net_of $bottom $section]
    }
}
foreach stub $stubs {
    lassign $stub net title side
    dict lappend channels $net "$title,$side"
}
set trunk_nets {}
foreach net [dict keys $channels] {
    set channels_of_net [lsort -unique [dict get $channels $net]]
    dict set channels $net $channels_of_net
    if {[llength $channels_of_net] > 1 || $net in $capacitor_nets} {
        lappend trunk_nets $net
    }
}
set x_trunk [expr {$row_right + 2.0}]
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

# servo capacitors of each section, below the array, section 1 outside
set y_low [expr {$y_n2 - 4.0 - $unit}]
set low_caps {}
foreach section {1 2} columns $low_columns {
    foreach {name w l top bottom} $capacitors column $columns {
        set x_cap [expr {$x0 + $column * $pitch}]
        set y_cap [expr {$y_low + $unit - $l}]
        rect m3 [expr {$x_cap - 1.0}] [expr {$y_cap - 4.0}] [expr {$x_cap + $w + 1.0}] [expr {$y_low + $unit + 1.0}]
        mim $x_cap $y_cap $w $l
        lappend low_caps [list [expr {$x_cap + $w / 2.0 - 2.0}] [net_of $top $section] m4 $y_cap]
        lappend low_caps [list [expr {$x_cap + $w / 2.0 + 2.0}] [net_of $bottom $section] m3 [expr {$y_cap - 2.0}]]
    }
}
set y_wire [expr {$y_low - 6.0}]
foreach entry [lsort -real -index 0 $low_caps] {
    lassign $entry xc net plate y_plate
    if {$plate eq "m3"} { via3 $xc $y_plate }
    rect m4 [expr {$xc - 0.3}] $y_wire [expr {$xc + 0.3}] [expr {$y_plate + 0.5}]
    to_trunk $net $xc $y_wire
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
