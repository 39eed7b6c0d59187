# niaquad_core: two allpass sections and their capacitors
# run from build/layout: magic -dnull -noconsole -rcfile $MAGICRC ../../layout/niaquad_core.tcl

# devices of one section: name type w l units drain gate source bulk
# lower-case nets are local to the section, upper-case nets are its ports
set devices {
    pr   p 8    1    1 IBP IBP VDD VDD
    pbp  p 8    1    1 bp IBP VDD VDD
    d1p  n 40   1    4 ap ap VSS VSS
    d2p  n 40   1    4 bp bp ap VSS
    mfp  n 40   1    4 fp bp P VSS
    msp  n 40   1    4 P P VSS VSS
    pfp  p 16   1    2 fp IBP VDD VDD
    cgp  p 4    0.5  1 gp VSS fp fp
    nfp  n 40   1    4 gp gp VSS VSS
    pbn  p 8    1    1 bn IBP VDD VDD
    d1n  n 40   1    4 an an VSS VSS
    d2n  n 40   1    4 bn bn an VSS
    mfn  n 40   1    4 fn bn N VSS
    msn  n 40   1    4 N N VSS VSS
    pfn  p 16   1    2 fn IBP VDD VDD
    cgn  p 4    0.5  1 gn VSS fn fn
    nfn  n 40   1    4 gn gn VSS VSS
    zp1  n 40   1    4 z P VSS VSS
    zp2  n 40   1    4 z gp VSS VSS
    zn1  n 40   1    4 z N VSS VSS
    zn2  n 40   1    4 z N VSS VSS
    zn3  n 40   1    4 z gn VSS VSS
    zn4  n 40   1    4 z gn VSS VSS
    pz   p 48   1    4 z IBP VDD VDD
    qr   p 8    1    1 IBQ IBQ VDD VDD
    qz   p 8    1    1 lz IBQ VDD VDD
    qv   p 8    1    1 lr IBQ VDD VDD
    qs   p 16   1    2 z IBQ VDD VDD
    lz   p 8    0.15 1 VSS z lz lz
    lr   p 8    0.15 1 VSS vr lr lr
    t    n 16   2    2 ITAIL ITAIL VSS VSS
    tail n 16   2    2 tl ITAIL VSS VSS
    g1   n 4    1    1 l1 lz tl VSS
    g2   n 4    1    1 l2 lr tl VSS
    l1   p 4    0.25 1 l1 l1 VDD VDD
    l2   p 4    0.25 1 l2 l2 VDD VDD
    o1   p 40   0.25 4 OUTA l1 VDD VDD
    o2   p 40   0.25 4 OUTB l2 VDD VDD
    c1   p 4    0.25 1 n1 l1 VDD VDD
    c2   p 4    0.25 1 n2 l2 VDD VDD
    n1   n 4    2    1 n1 n1 VSS VSS
    n2   n 4    2    1 n2 n2 VSS VSS
    xp1  p 2    0.25 1 XP l1 VDD VDD
    xp2  n 2    2    1 XP n2 VSS VSS
    xn1  p 2    0.25 1 XN l2 VDD VDD
    xn2  n 2    2    1 XN n1 VSS VSS
    dp1  p 4.8  0.25 1 DP l1 VDD VDD
    dp2  n 4.8  2    1 DP n2 VSS VSS
    dm1  p 4.8  0.25 1 DM l2 VDD VDD
    dm2  n 4.8  2    1 DM n1 VSS VSS
    st   n 0.84 4    1 st ITAIL VSS VSS
    sf   n 16   2    2 sf ITAIL VSS VSS
    sw   n 4    0.5  1 st HOLD sf VSS
    sa   n 1    2    1 sa lz st VSS
    sb   n 1    2    1 s lr st VSS
    sla  p 2    1    1 sa sa VDD VDD
    slb  p 2    1    1 s sa VDD VDD
    mt   n 1.68 4    1 z s VSS VSS
    rpr  p 8    1    1 IBR IBR VDD VDD
    pb1  p 8    1    1 d1 IBR VDD VDD
    pb2  p 8    1    1 vb IBR VDD VDD
    mc   n 80   0.5  8 vc vc VSS VSS
    mb   n 32   1    4 vb vb vc VSS
    m1   n 4    1    1 d1 vb vr VSS
    m2   n 8    1    1 vr d1 VSS VSS
    pb3  p 8    1    1 vg IBR VDD VDD
    rep  n 2    4    1 vg vg vr VSS
    rb1  p 0.42 20   1 g VSS gm VDD
    rb2  p 0.42 20   1 gm VSS vg VDD
    rk   n 1.45 4    1 z g vr VSS
}

# capacitors of one section: name w l top bottom
set capacitors {
    cs 50 50 s VSS
    cc 10 10 z g
}

# section ports on the core's nets
set ports(1) {P P1 N N1 OUTA OUT0 OUTB OUT180 XP P2 XN N2 DP D0 DM D180
    IBP IBP1 IBQ IBQ1 IBR IBR1 ITAIL ITL1}
set ports(2) {P P2 N N2 OUTA OUT90 OUTB OUT270 XP X2P XN X2N DP D90 DM D270
    IBP IBP2 IBQ IBQ2 IBR IBR2 ITAIL ITL2}
set shared {VDD VSS HOLD}
set core_ports {VDD VSS OUT0 OUT90 OUT180 OUT270 D0 D90 D180 D270 P1 N1 N2 X2P X2N
    IBP1 IBQ1 IBR1 ITL1 IBP2 IBQ2 IBR2 ITL2 HOLD}

# rows, top to bottom; the units of each device alternate between the sections
set rows {
    {tc own wells and transresistor bias} {cgp cgn lz lr rpr pb1 pb2 pb3 rb1 rb2}
    {pc transconductor loads and copies} {l1 l2 o1 o2 c1 c2 xp1 xn1 dp1 dm1 sla slb}
    {pm mirror sources} {pr pbp pfp pbn pfn pz qr qz qv qs}
    {lp p translinear loops} {d1p d2p mfp msp nfp}
    {ln n translinear loops} {d1n d2n mfn msn nfn}
    {zm z mirrors} {zp1 zp2 zn1 zn2 zn3 zn4}
    {gp pairs, tails and copy sinks} {t tail g1 g2 n1 n2 xp2 xn2 dp2 dm2}
    {sv servo and transresistor} {st sf sw sa sb mt mc mb m1 m2 rep rk}
}

# the eight units of C, common-centroid: ABBA over BAAB
set array {{A B B A} {B A A B}}
set array_net {A N1 B N2}

# wiring pitches (um)
set track_pitch 0.6
set trunk_pitch 0.8
set unit_gap(n) 0.4
set unit_gap(p) 1.4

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
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 u w $w l $l nf 1 \
            guard 1 glc 1 grc 1 gtc 0 gbc 0 topc 1 botc 0 full_metal 0 viagl 100 viagr 100
        set unit_cells($key) [lindex [cellname list children scratch] end]
        select cell u
        delete
        load niaquad_core -silent
    }
    return $unit_cells($key)
}

# terminals of a unit placed at (x, y), from the generator's geometry
proc terminals {x y w l} {
    set y_diffusion [expr {$y - 0.155}]
    set y_gate [expr {$y + $w / 2.0 + 0.095}]
    set sd [expr {$l / 2.0 + 0.145}]
    return [list \
        d [list [expr {$x + $sd}] $y_diffusion down] \
        g [list $x $y_gate up] \
        s [list [expr {$x - $sd}] $y_diffusion down] \
        b [list [expr {$x - $l / 2.0 - 0.715}] $y down]]
}

proc net_of {net section} {
    global ports shared
    if {$net in $shared} { return $net }
    array set map $ports($section)
    if {[info exists map($net)]} { return $map($net) }
    return ${net}_$section
}

# device table
foreach {name type w l units d g s b} $devices {
    set device($name) [list $type $w $l $units $d $g $s $b]
}

load niaquad_core -silent

# rows of units with a gate channel above and a drain, source and bulk channel below
set stubs {}
set y 0.0
set row_right 0.0
foreach {title members} $rows {
    set title [lindex $title 0]
    set sequence {}
    foreach name $members {
        lassign $device($name) type w l units
        for {set u 0} {$u < $units} {incr u} {
            lappend sequence [list $name 1] [list $name 2]
        }
    }
    lassign $device([lindex $members 0]) type w_first l_first units_first
    lassign $device([lindex $members end]) - w_last l_last units_last
    set dummy_rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set sequence [linsert $sequence 0 [list dummy [expr {$w_first / $units_first}] $l_first]]
    lappend sequence [list dummy [expr {$w_last / $units_last}] $l_last]

    # unit sizes and nets
    set placed {}
    set height 0.0
    foreach entry $sequence {
        lassign $entry name section l_dummy
        if {$name eq "dummy"} {
            set wu $section
            set lu $l_dummy
            set nets [list d $dummy_rail g $dummy_rail s $dummy_rail b $dummy_rail]
        } else {
            lassign $device($name) type w lu units d g s b
            set wu [expr {$w / double($units)}]
            set nets {}
            foreach pin {d g s b} net [list $d $g $s $b] {
                lappend nets $pin [net_of $net $section]
            }
        }
        lappend placed [list $wu $lu $nets]
        set height [expr {max($height, $wu + 1.84)}]
    }

    # tracks: gate nets above the row, the rest below
    set top_nets {}
    set bottom_nets {}
    foreach unit $placed {
        foreach {pin net} [lindex $unit 2] {
            if {$pin eq "g"} {
                if {$net ni $top_nets} { lappend top_nets $net }
            } elseif {$net ni $bottom_nets} {
                lappend bottom_nets $net
            }
        }
    }
    set y_top_track [expr {$y - 0.8}]
    set row_center [expr {$y - 1.6 - [llength $top_nets] * $track_pitch - $height / 2.0}]
    set y_bottom_track [expr {$row_center - $height / 2.0 - 0.8}]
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
        set half [expr {$lu / 2.0 + 0.98}]
        set x [expr {$x + $half}]
        set cell [unit_cell $type [r2 $wu] $lu]
        box [r2 $x]um [r2 $row_center]um [r2 $x]um [r2 $row_center]um
        getcell $cell child 0 0 parent [r2 $x]um [r2 $row_center]um
        foreach {pin place} [terminals [r2 $x] [r2 $row_center] [r2 $wu] $lu] {
            lassign $place xt yt side
            set net [dict get $nets $pin]
            lappend stubs [list $net $title $side [r2 $xt] $yt]
        }
        set x [expr {$x + $half + $unit_gap($type)}]
    }
    set row_right [expr {max($row_right, $x)}]
    set y [expr {$y_bottom_track - 1.4}]
}
set y_bottom $y

# every net on more than one track, or on a capacitor, gets a vertical trunk on metal3
foreach stub $stubs {
    lassign $stub net title side
    dict lappend channels $net "$title,$side"
}
set trunk_nets {}
foreach net [dict keys $channels] {
    set channels_of_net [lsort -unique [dict get $channels $net]]
    dict set channels $net $channels_of_net
    if {[llength $channels_of_net] > 1 || $net in {VSS N1 N2 s_1 s_2 z_1 z_2 g_1 g_2}} {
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

# integrator and gate-drive capacitors of each section, below the array
set y_low [expr {$y_n2 - 4.0 - $unit}]
set low_caps {}
foreach {section x_cap} [list 1 $x0 2 [expr {$x0 + 3 * $pitch}]] {
    foreach {name w l top bottom} $capacitors {
        if {$name eq "cc"} {
            set x_cap [expr {$section == 1 ? $x0 + $pitch : $x0 + 2 * $pitch + $unit - $w}]
        }
        set x_cap [r2 $x_cap]
        rect m3 [expr {$x_cap - 1.0}] [expr {$y_low + $unit - $l - 4.0}] [expr {$x_cap + $w + 1.0}] [expr {$y_low + $unit + 1.0}]
        mim $x_cap [expr {$y_low + $unit - $l}] $w $l
        set y_cap [expr {$y_low + $unit - $l}]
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

# trunks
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
