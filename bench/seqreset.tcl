# Icarus reset test of the sequencer: every output must be known after pd is first asserted
source [file join [file dirname [info script]] .. tools seqreports.tcl]

proc fail {message} {
    puts stderr "seqreset: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build rtl]
}
file mkdir $dir
set image [file join $dir seq_reset_tb.vvp]

if {[catch {exec iverilog -g2012 -Wall -o $image -s seq_reset_tb \
        [file join $root rtl niaquad_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

set status [catch {exec vvp -n $image 2>@1} log]
set channel [open [file join $dir seq_reset_tb.log] w]
puts $channel $log
close $channel
if {$status} {
    fail "vvp: $log"
}
if {[catch {seqreports::unknown_outputs $log} count]} {
    fail $count
}
foreach line [split $log \n] {
    if {![string match "unknown_outputs = *" $line] && ![string match "*\$finish called*" $line]} {
        puts "# $line"
    }
}
puts "unknown_outputs = $count"
