#!/usr/bin/env tclsh
# Usage: tclsh scripts/extracted_loads.tcl EXTRACTED_COLUMN OUTPUT
# Writes the wire loads of the array, as the benches that leave the array out see them, from the
# current capacitance-only extraction of the drawn column (signoff extract signoff/column.toml
# cambra_column). Every capacitor on a net counts, coupling ones too. The heaviest wordline of the
# column stands for every row, and WBLB, the heavier write bitline, for both.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gen_macro.tcl]

proc fail {message} {
    puts stderr "extracted_loads: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/extracted_loads.tcl EXTRACTED_COLUMN OUTPUT"
}
lassign $argv source output
if {![file readable $source]} {
    fail "cannot read $source (make layout, then signoff extract signoff/column.toml cambra_column)"
}

# NET CAPACITANCE (fF)
set channel [open $source r]
set text [read $channel]
close $channel
array set net_cap {}
set count 0
foreach line [split $text \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
    if {![string is double -strict $value] || $value < 0} {
        fail "unreadable capacitor in $source: $line"
    }
    foreach net [list $a $b] {
        if {![info exists net_cap($net)]} { set net_cap($net) 0.0 }
        set net_cap($net) [expr {$net_cap($net) + $value * 1e15}]
    }
    incr count
}
if {$count == 0} {
    fail "no capacitor in $source"
}

proc heaviest {nets} {
    global net_cap source
    set most 0.0
    foreach net $nets {
        if {![info exists net_cap($net)]} {
            fail "net $net carries no capacitor in $source"
        }
        set most [expr {max($most, $net_cap($net))}]
    }
    return $most
}

foreach port {WWL RWL} {
    set nets {}
    for {set r 0} {$r < $rows} {incr r} { lappend nets $port$r }
    set segment($port) [heaviest $nets]
    set wordline($port) [expr {$columns * $segment($port)}]
}
set bitline(RBL) [heaviest RBL]
set bitline(WBL) [heaviest {WBL WBLB}]

# SUBCIRCUITS
set out {}
lappend out "* Written by scripts/extracted_loads.tcl from $source; not committed."
lappend out ".subckt cambra_rbl_wire RBL VSS"
lappend out "C0 RBL VSS [fF $bitline(RBL)]"
lappend out ".ends"
lappend out ".subckt cambra_wbl_wire WBL VSS"
lappend out "C0 WBL VSS [fF $bitline(WBL)]"
lappend out ".ends"
foreach port {WWL RWL} {
    set name cambra_[string tolower $port]
    lappend out ".subckt ${name}_wire WL VSS"
    lappend out "C0 WL VSS [fF $wordline($port)]"
    lappend out ".ends"
    lappend out ".subckt ${name}_load WL VSS"
    lappend out {*}[row_gate_lines $port WL G]
    lappend out "XW WL VSS ${name}_wire"
    lappend out ".ends"

    # The row beyond one column, for the column bench: the other columns' gates as one device each
    # of their summed width, and their wire.
    set others [expr {$columns - 1}]
    lappend out ".subckt ${name}_rest WL VSS"
    set k 0
    foreach gate [cell_gates $port] {
        lassign $gate device model w l
        set width [expr {$others * [string trimright $w u]}]
        lappend out [format "XG%d VSS WL VSS VSS %s w=%.2fu l=%s" $k $model $width $l]
        incr k
    }
    lappend out "C0 WL VSS [fF [expr {$others * $segment($port)}]]"
    lappend out ".ends"
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $out \n]
close $channel
puts [format "extracted_loads: row WWL %.2f fF, RWL %.2f fF, RBL %.2f fF, WBL %.2f fF" \
    $wordline(WWL) $wordline(RWL) $bitline(RBL) $bitline(WBL)]
