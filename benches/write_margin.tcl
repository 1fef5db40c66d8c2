# Usage: tclsh benches/write_margin.tcl
# Command bench for signoff: write margin of cambra_bitcell in both directions.
#
# One DC sweep of a control voltage S from 0 to 4 drives both write bitlines,
# with WWL high throughout:
#   S 0..1  WBL = VDD, WBLB rises from 0, which forces Q = 1 at the first point
#   S 1..2  WBL falls to 0, and Q = 1 must flip to Q = 0
#   S 2..3  WBL rises back to VDD
#   S 3..4  WBLB falls to 0, and Q = 0 must flip to Q = 1
# Each sweep point starts from the last, so the stored state is carried into
# each falling segment. The margin of a direction is the bitline voltage at
# the flip.

source [file join [file dirname [info script]] write_margin_lib.tcl]

set points_per_segment 500

set bench write_margin
source [file join [file dirname [info script]] command.tcl]

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
if {[catch {snm::number [environment SIGNOFF_VDD] SIGNOFF_VDD} vdd]} {
    fail $vdd
}

# DECK

set deck [file join $folder write_margin.sp]
set data [file join $folder write_margin.data]
set log [file join $folder write_margin.log]
file delete -force $data $log
set step [expr {1.0 / $points_per_segment}]

set channel [open $deck w]
puts $channel "cambra_bitcell write margin"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel "VDDA VDDA 0 {vdd}"
puts $channel "VWWL WWL 0 {vdd}"
puts $channel "VRWL RWL 0 0"
puts $channel "VRBL RBL 0 {vdd}"
puts $channel "VS S 0 0"
puts $channel "BWBL WBL 0 V = {vdd} * min(1, abs(v(s) - 2))"
puts $channel "BWBLB WBLB 0 V = {vdd} * max(0, min(1, min(v(s), 4 - v(s))))"
puts $channel "XCELL WWL RWL WBL WBLB RBL Q QB VDDA 0 cambra_bitcell"
puts $channel ".dc VS 0 4 $step"
puts $channel ".save v(s) v(q) v(qb) v(wbl) v(wblb)"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "set wr_singlescale"
puts $channel "set wr_vecnames"
puts $channel "option numdgt=12"
puts $channel "run"
puts $channel "wrdata $data v(s) v(q) v(qb) v(wbl) v(wblb)"
puts $channel ".endc"
puts $channel ".end"
close $channel

# SIMULATION

if {[catch {exec ngspice -b -o $log $deck > [file join $folder ngspice.out] 2>@ stderr} message]} {
    fail "ngspice failed on $deck: $message"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach pattern {{(?i)^error} {(?i)simulation interrupted} {(?i)no convergence}} {
    if {[regexp -line $pattern $text line]} {
        fail "ngspice reported \"[string trim $line]\" in $log"
    }
}

# MARGIN

if {[catch {write_margin::read_sweep $data $points_per_segment} points]} {
    fail $points
}
if {[catch {write_margin::measure $points $points_per_segment $vdd} result]} {
    fail $result
}
puts [format "write0_mv = %.2f" [expr {1000.0 * [dict get $result write0]}]]
puts [format "write1_mv = %.2f" [expr {1000.0 * [dict get $result write1]}]]
puts [format "margin_mv = %.2f" [expr {1000.0 * [dict get $result margin]}]]
puts "cpu_s = [cpu_seconds]"
