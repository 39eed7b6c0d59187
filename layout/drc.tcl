load niaquad_core
select top cell
drc style drc(full)
drc check
drc catchup
puts "magic drc: [drc list count total] errors"
foreach {message boxes} [drc listall why] {
    set places {}
    foreach box [lrange $boxes 0 2] {
        lappend places [lmap value $box {expr {$value * 0.005}}]
    }
    puts "[llength $boxes] $message: $places"
}
quit -noprompt
