#!/usr/bin/env tclsh
# Prints the CPU seconds of the ngspice process that runs this script through its shell command.

set ticks [exec getconf CLK_TCK]
set id [pid]
for {set hop 0} {$hop < 4} {incr hop} {
    set stat [string trim [exec cat /proc/$id/stat]]
    # the command name is in parentheses and may hold spaces
    set close [string last ")" $stat]
    set name [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
    set fields [split [string range $stat [expr {$close + 2}] end]]
    if {$name eq "ngspice"} {
        set seconds [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
        puts [format "cpu_s = %.1f" $seconds]
        exit 0
    }
    set id [lindex $fields 1]
}
puts stderr "cpu_seconds: no ngspice process above this one"
exit 1
