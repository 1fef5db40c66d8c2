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

source [file join [file dirname [info script]] .. tools snm snm.tcl]

set points_per_segment 500

proc fail {message} {
    puts stderr "write_margin: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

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

# STRICT READ

if {![file readable $data]} {
    fail "ngspice wrote no $data"
}
set channel [open $data r]
set lines [split [string trim [read $channel]] \n]
close $channel
set expected {v-sweep v(s) v(q) v(qb) v(wbl) v(wblb)}
if {[regexp -all -inline {\S+} [string tolower [lindex $lines 0]]] ne $expected} {
    fail "$data has header \"[lindex $lines 0]\", expected \"$expected\""
}
set lines [lrange $lines 1 end]
set count [expr {4 * $points_per_segment + 1}]
if {[llength $lines] != $count} {
    fail "$data has [llength $lines] points, expected $count"
}

set points {}
set k 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 6} {
        fail "$data point $k has [llength $fields] fields, expected 6"
    }
    set values {}
    foreach field $fields {
        if {[catch {snm::number $field "$data point $k"} value]} {
            fail $value
        }
        lappend values $value
    }
    set s [lindex $values 1]
    if {abs($s - $k * $step) > 1e-6} {
        fail "$data point $k is at S = $s, expected [expr {$k * $step}]"
    }
    lappend points [lrange $values 1 end]
    incr k
}

# FLIP POINTS

# Index of the point at S = segment boundary
proc index {s} {
    return [expr {$s * $::points_per_segment}]
}

# State at one point: +1 for Q = 1, -1 for Q = 0, 0 when neither node is
# within a quarter of VDD of its rail.
proc state {point} {
    lassign $point s q qb
    set split [expr {$q - $qb}]
    if {$split > 0.5 * $::vdd} {
        return 1
    }
    if {$split < -0.5 * $::vdd} {
        return -1
    }
    return 0
}

# Bitline voltage where Q - QB changes sign inside one segment
proc flip {from to bitline name} {
    set first [lindex $::points [index $from]]
    set flips {}
    for {set k [index $from]} {$k < [index $to]} {incr k} {
        lassign [lindex $::points $k] s0 q0 qb0 wbl0 wblb0
        lassign [lindex $::points [expr {$k + 1}]] s1 q1 qb1 wbl1 wblb1
        set d0 [expr {$q0 - $qb0}]
        set d1 [expr {$q1 - $qb1}]
        if {$d0 * $d1 < 0.0} {
            set v0 [expr {$bitline eq "wbl" ? $wbl0 : $wblb0}]
            set v1 [expr {$bitline eq "wbl" ? $wbl1 : $wblb1}]
            lappend flips [expr {$v0 + ($v1 - $v0) * $d0 / ($d0 - $d1)}]
        }
    }
    if {[llength $flips] == 0} {
        fail "the cell never flips while [string toupper $bitline] falls to 0 ($name)"
    }
    if {[llength $flips] > 1} {
        fail "the cell flips [llength $flips] times while [string toupper $bitline] falls ($name)"
    }
    return [lindex $flips 0]
}

foreach {s wanted what} {0 1 "Q = 1 forced" 1 1 "Q = 1 held half-selected" 2 -1 "Q = 0 written" 3 -1 "Q = 0 held half-selected" 4 1 "Q = 1 written"} {
    if {[state [lindex $points [index $s]]] != $wanted} {
        lassign [lindex $points [index $s]] s q qb
        fail "at S = $s the cell is not in the state expected ($what): Q = $q, QB = $qb"
    }
}
foreach {from to} {0 1 2 3} {
    for {set k [index $from]} {$k <= [index $to]} {incr k} {
        if {[state [lindex $points $k]] != [state [lindex $points [index $from]]]} {
            fail "the cell changes state while a bitline rises (S = [lindex $points $k 0])"
        }
    }
}

set write0 [flip 1 2 wbl "writing 0"]
set write1 [flip 3 4 wblb "writing 1"]
puts [format "write0_mv = %.2f" [expr {1000.0 * $write0}]]
puts [format "write1_mv = %.2f" [expr {1000.0 * $write1}]]
puts [format "margin_mv = %.2f" [expr {1000.0 * min($write0, $write1)}]]
