#!/usr/bin/env tclsh
# Prints the words that the short typical bench wrote and read, from its ngspice log, and fails
# when a word differs or the log holds no complete run.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/typical_table.tcl RUN_LOG"
    exit 2
}
set channel [open [lindex $argv 0]]
set lines [split [read $channel] \n]
close $channel

set rows {}
set mismatches 0
array set figure {}
foreach line $lines {
    if {[regexp {^word (\d+) (\d+) (\d+)\s*$} $line -> address written read]} {
        lappend rows [list $address $written $read]
        if {$written != $read} { incr mismatches }
    } elseif {[regexp {^(bit_errors|bits_read|cpu_s) = (\S+)} $line -> name value]} {
        set figure($name) $value
    } elseif {[string match "ERROR:*" $line]} {
        puts $line
        incr mismatches
    }
}
if {$rows eq "" || ![info exists figure(bit_errors)]} {
    puts stderr "typical_table: no complete run in [lindex $argv 0]"
    exit 1
}

puts [format "%-8s %-8s %s" address written read]
foreach row $rows {
    lassign $row address written read
    puts [format "%-8d 0x%02x     0x%02x%s" $address $written $read [expr {$written == $read ? "" : "   differs"}]]
}
puts "bit_errors = $figure(bit_errors) of $figure(bits_read) bits read"
if {[info exists figure(cpu_s)]} { puts "cpu_s = $figure(cpu_s)" }
exit [expr {$mismatches > 0 || $figure(bit_errors) != 0}]
