#!/usr/bin/env tclsh
# Usage: tclsh scripts/leakage_table.tcl SPEC_FOLDER OUTPUT "COMMAND AND TREE"
# Collects the figures of every leakage run under SPEC_FOLDER/leakage (the runs of one
# signoff sim of the leakage bench) into a whitespace table for the datasheet and its plot.

proc fail {message} {
    puts stderr "leakage_table: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/leakage_table.tcl SPEC_FOLDER OUTPUT \"COMMAND AND TREE\""
}
lassign $argv folder output source

set columns {array_na vdd_na vdda_na core_na wbl_na rbl_na rdport_na wrport_na periphery_na}
array set corner_temp {tt 27 ss 0 ff 85 sf 0 fs 85}
array set corner_vdd {tt 1.2 ss 1.08 ff 1.32 sf 1.08 fs 1.08}

set runs [lsort -dictionary [glob -nocomplain -type d -directory [file join $folder leakage] *]]
if {$runs eq ""} {
    fail "no leakage runs under $folder"
}
set rows {}
foreach run $runs {
    set name [file tail $run]
    set corner [lindex [split $name _] 0]
    if {![info exists corner_temp($corner)]} {
        fail "run $name names no known corner"
    }
    set temp $corner_temp($corner)
    set vdd $corner_vdd($corner)
    set vret ""
    regexp {temp_([0-9.]+)} $name -> temp
    regexp {vret_([0-9.]+)} $name -> vret
    if {$vret eq ""} {
        fail "run $name gives no retention supply"
    }
    set log [file join $run run.log]
    if {![file readable $log]} {
        fail "cannot read $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set row [list $corner [expr {int($temp)}] $vdd $vret]
    foreach column $columns {
        if {![regexp -line "^$column = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$log prints no number for $column"
        }
        lappend row $value
    }
    lappend rows $row
}

set channel [open $output w]
puts $channel "# $source; written by scripts/leakage_table.tcl"
puts $channel [format "%-6s %6s %5s %6s %s" corner temp_c vdd_v vret_v \
    [join [lmap column $columns {format %12s $column}] " "]]
foreach row [lsort -command {apply {{a b} {
    set order {tt ss sf fs ff}
    set key [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
    if {$key == 0} { set key [expr {[lindex $a 1] - [lindex $b 1]}] }
    if {$key == 0} { set key [expr {[lindex $a 3] < [lindex $b 3] ? -1 : 1}] }
    return $key
}}} $rows] {
    lassign $row corner temp vdd vret
    puts $channel [format "%-6s %6s %5s %6s %s" $corner $temp $vdd $vret \
        [join [lmap value [lrange $row 4 end] {format %12s $value}] " "]]
}
close $channel
