# Usage: tclsh tools/snm/snm_bench.tcl hold|half_select
# Command bench for signoff: runs the vector-field grid of cambra_bitcell in
# ngspice and prints snm_mv with both lobes.

source [file join [file dirname [info script]] snm.tcl]

set steps 50

set bench snm_bench
source [file join [file dirname [info script]] .. .. benches command.tcl]

# MODE

set mode [lindex $argv 0]
switch -- $mode {
    hold {
        set supply [environment SIGNOFF_VRET]
        set bias {
VDDA VDDA 0 {vret}
VWWL WWL 0 0
VRWL RWL 0 0
VWBL WBL 0 {vret}
VWBLB WBLB 0 {vret}
VRBL RBL 0 {vdd}
}
        set span vret
    }
    half_select {
        set supply [environment SIGNOFF_VDD]
        set bias {
VDDA VDDA 0 {vdd}
VWWL WWL 0 {vdd}
VRWL RWL 0 0
VWBL WBL 0 {vdd}
VWBLB WBLB 0 {vdd}
VRBL RBL 0 {vdd}
}
        set span vdd
    }
    default {
        fail "mode must be hold or half_select, not \"$mode\""
    }
}
if {[catch {snm::number $supply "supply"} supply]} {
    fail $supply
}

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]

# DECK

set deck [file join $folder snm_$mode.sp]
set grid [file join $folder snm_$mode.grid]
set log [file join $folder snm_$mode.log]
file delete -force $grid $log

set first "{-$span/$steps}"
set last "{$span*[expr {$steps + 1}]/$steps}"
set step "{$span/$steps}"

set channel [open $deck w]
puts $channel "cambra_bitcell vector field, $mode"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel [string trim $bias]
puts $channel "VQ Q 0 0"
puts $channel "VQB QB 0 0"
puts $channel "XCELL WWL RWL WBL WBLB RBL Q QB VDDA 0 cambra_bitcell"
puts $channel ".dc VQ $first $last $step VQB $first $last $step"
puts $channel ".save v(q) v(qb) i(vq) i(vqb)"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "set wr_singlescale"
puts $channel "set wr_vecnames"
puts $channel "option numdgt=12"
puts $channel "run"
puts $channel "wrdata $grid v(q) v(qb) i(vq) i(vqb)"
puts $channel ".endc"
puts $channel ".end"
close $channel

# SIMULATION

if {[catch {exec ngspice -b -o $log $deck >@ stdout 2>@ stderr} message]} {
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

set axis [snm::axis $supply $steps]
if {[catch {snm::analyse [snm::read_grid $grid $axis $axis]} result]} {
    fail $result
}
if {[dict get $result crossings] < 3} {
    puts stderr "snm_bench: the field has [dict get $result crossings] nullcline crossings, so the cell has lost a stable state"
}
foreach {name key} {snm_mv snm lobe0_mv lobe0 lobe1_mv lobe1} {
    puts [format "%s = %.2f" $name [expr {1000.0 * [dict get $result $key]}]]
}
puts "cpu_s = [cpu_seconds]"
