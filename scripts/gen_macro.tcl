#!/usr/bin/env tclsh
# Types out cells/cambra_array.sp, cells/cambra.sp, the read path cells/cambra_path.sp and the
# start state cells/cambra_start.ic.

set rows 16
set columns 16
set bits 8
set root [file dirname [file dirname [file normalize [info script]]]]

# FLOORPLAN (um)
# Pitch of the drawn cell (layout/cambra_column.tcl). A column is 16 cells and its foot, which holds
# the write port and the read port.
set cell_width 4.90
set cell_height 5.10
set array_width [expr {$columns * $cell_width}]
set array_height [expr {$rows * $cell_height}]
set control_lead 16.5   ;# half the side of the control block, 66 kit cells in about 33 x 33 um
set bitline_lead 9.0     ;# from the last cell through the foot to the read port

# Periphery lines are 0.16 um on Metal1 and 0.20 um on Metal2. Neighbouring RBLs are one pitch
# apart on Metal2, with a VSS line between them.
set metal1_width 0.16
set metal2_width 0.20
set rbl_space [expr {$cell_width - $metal2_width}]
# Periphery lines run in buses, each with a quiet neighbour on one side at twice the minimum space.
set bus_metal1_space 0.36
set bus_metal2_space 0.42

# WIRE CAPACITANCE (aF/um^2, aF/um)
# Nominal coefficients of the kit's Magic technology file, extraction section: area and fringe to
# substrate, and same-layer sidewall coupling as value / (space + offset), the form that Magic
# extracts. A 10 um test in Magic with this file gave 61 aF/um for a lone 0.20 um Metal2 line,
# 76 aF/um for a 0.16 um Metal1 line and 228 aF/um between Metal2 lines at 0.21 um.
array set area_cap {metal1 35.015 metal2 18.180}
array set fringe_cap {metal1 39.585 metal2 34.798}
array set side_cap {metal1 28.735 metal2 40.981}
array set side_offset {metal1 -0.057 metal2 -0.033}

proc ground_cap {layer width length} {
    global area_cap fringe_cap
    return [expr {($area_cap($layer) * $width + 2 * $fringe_cap($layer)) * $length * 1e-3}]
}

proc couple_cap {layer space length} {
    global side_cap side_offset
    return [expr {$side_cap($layer) / ($space + $side_offset($layer)) * $length * 1e-3}]
}

# Wire on a line with quiet neighbours on the given number of sides, in fF.
proc line_cap {layer length space sides} {
    global metal1_width metal2_width
    set width [set ${layer}_width]
    return [expr {[ground_cap $layer $width $length] + $sides * [couple_cap $layer $space $length]}]
}

proc bus_cap {layer length} {
    global bus_metal1_space bus_metal2_space
    return [line_cap $layer $length [set bus_${layer}_space] 1]
}

# CELL DEVICES ON A WORDLINE
# Every device of cambra_bitcell whose gate is on the given port, as {name model w l}. Fails when
# the cell, the port or such a device is missing, so that no load falls back to a guess.
proc cell_gates {port {path ""}} {
    global root
    if {$path eq ""} {set path [file join $root cells cambra_bitcell.sp]}
    if {![file readable $path]} {error "cell_gates: cannot read $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {error "cell_gates: continuation before any line in $path"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set inside 0
    set gates {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq "cambra_bitcell"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} break
        if {[string toupper [string index $key 0]] ne "X" || [llength $words] < 6} continue
        if {[lindex $words 2] ne $port} continue
        set model [lindex $words 5]
        array unset param
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {set param([string tolower $name]) $value}
        }
        if {![info exists param(w)] || ![info exists param(l)]} {
            error "cell_gates: [lindex $words 0] on $port has no w or l in $path"
        }
        if {[info exists param(m)] && $param(m) ne "1"} {
            error "cell_gates: [lindex $words 0] on $port has m=$param(m), which the loads do not copy"
        }
        if {![regexp {^sg13_(lv|hv)_nmos$} $model]} {
            error "cell_gates: [lindex $words 0] on $port is $model, expected sg13_lv_nmos or sg13_hv_nmos"
        }
        lappend gates [list [lindex $words 0] $model $param(w) $param(l)]
    }
    if {$ports eq ""} {error "cell_gates: no .subckt cambra_bitcell in $path"}
    if {$port ni $ports} {error "cell_gates: cambra_bitcell has no port $port in $path"}
    if {$gates eq ""} {error "cell_gates: no device of cambra_bitcell is gated by $port in $path"}
    return $gates
}

# A row of cells as its wordline sees it: each gate repeated per cell, source, drain and bulk on
# VSS, so that the channel inverts under the whole gate as a pass gate's does with a low node.
proc row_gate_lines {port node prefix {path ""}} {
    global columns
    set lines {}
    set k 0
    for {set c 0} {$c < $columns} {incr c} {
        foreach gate [cell_gates $port $path] {
            lassign $gate name model w l
            lappend lines [format "X%s%-3d VSS %s VSS VSS %s w=%s l=%s" $prefix $k $node $model $w $l]
            incr k
        }
    }
    return $lines
}

set bitline_length [expr {$array_height + $bitline_lead}]
set periphery_length [expr {$control_lead + $array_width}]

# Neighbouring RBLs as two bare lines one pitch apart, a bound that leaves out the VSS line between them
set load(rbl_couple) [couple_cap metal2 $rbl_space $bitline_length]
# PCH_B crosses every column on a Metal1 line of the column foot, which the extraction holds
set load(pch_b) [bus_cap metal1 $control_lead]
set load(wen) [bus_cap metal1 $periphery_length]
set load(sel) [bus_cap metal1 $periphery_length]
# WPH and RPH from the control to the decoder's foot; their run past the rows is in its extraction
set load(phase) [bus_cap metal2 $control_lead]
set load(address) [bus_cap metal2 $control_lead]
set load(replica_lead) [bus_cap metal2 $control_lead]
for {set b 0} {$b < $bits} {incr b} {
    set load(data$b) [bus_cap metal1 [expr {$control_lead + (2 * $b + 1) * $cell_width}]]
}

# Each output latch is placed beside its mux at the foot of its column pair, so DO is short and the
# latch, not the mux, drives the line to Q. RPH then also runs along the foot of the array to the
# eight output latches.
set load(dout) [bus_cap metal1 [expr {2 * $cell_width}]]
set load(read_phase) [expr {$load(phase) + [bus_cap metal1 $array_width]}]

proc fF {value} {
    return [format %.2ff $value]
}

# The part above is shared with gen_decoder.tcl; the rest only runs from the command line.
if {[file normalize [info script]] ne [file normalize $::argv0]} return

proc range {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} { lappend names $prefix$i }
    return $names
}

proc wrap {words} {
    set lines {}
    set line [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines "\n"]
}

# ARRAY
set out {}
lappend out "* Generated by scripts/gen_macro.tcl; edit the script, not this file."
lappend out [wrap [concat .subckt cambra_array [range WWL $rows] [range RWL $rows] PCH_B WEN0 WEN1 \
    [range D $bits] [range DB $bits] [range SO $columns] VDD VDDA VSS]]
lappend out ""
lappend out "* COLUMNS"
for {set c 0} {$c < $columns} {incr c} {
    set bit [expr {$c / 2}]
    set parity [expr {$c % 2}]
    lappend out [wrap [concat XCOL$c [range WWL $rows] [range RWL $rows] RBL$c WBL$c WBLB$c PCH_B \
        WEN$parity D$bit DB$bit SO$c VDD VDDA VSS cambra_column]]
}
lappend out ""
lappend out ".ends"

# Neighbouring read bitlines as two bare lines one pitch apart, an estimate for the coupling bench.
# The wire loads that the benches take from the drawn column come from its current extraction
# (scripts/extracted_loads.tcl).
lappend out ""
lappend out "* WIRES"
lappend out ".subckt cambra_rbl_couple RBLA RBLB"
lappend out "C0 RBLA RBLB [fF $load(rbl_couple)]"
lappend out ".ends"
set file [open [file join $root cells cambra_array.sp] w]
puts $file [join $out "\n"]
close $file

# MACRO
# The whole macro, and the read path that benches/read_access.tcl times: the same control, decoder,
# muxes and wires, but only the two columns of bit 0, the other muxes' inputs at VSS, and the other
# 14 columns as capacitors whose values that bench measures at its corner (c_*_ff).
set control_nets [concat AL1 AL2 AL3 AL4 WPH RPH SEL SELB RWLR [range DO $bits] PCH_B WEN0 WEN1 \
    [range DL $bits] [range DLB $bits]]

proc macro_lines {name array} {
    global bits rows columns control_nets
    set out {}
    lappend out [wrap [concat .subckt $name CLK [range A 5] WE [range D $bits] [range Q $bits] VDD VDDA VSS]]
    lappend out ""
    lappend out "* CONTROL"
    lappend out [wrap [concat XCTRL CLK [range A 5] WE [range D $bits] RWLR [range DO $bits] \
        AL1 AL2 AL3 AL4 WPH RPH SEL SELB WEN0 WEN1 [range DL $bits] [range DLB $bits] PCH_B \
        [range Q $bits] VDD VSS cambra_ctrl]]
    lappend out ""
    lappend out "* ROW DECODER"
    lappend out [wrap [concat XDEC AL1 AL2 AL3 AL4 WPH RPH [range WWL $rows] [range RWL $rows] RWLR VDD VSS \
        cambra_decoder]]
    lappend out ""
    lappend out "* ARRAY"
    set outputs [expr {$array eq "cambra_array" ? [range SO $columns] : "SO0 SO1"}]
    lappend out [wrap [concat XARR [range WWL $rows] [range RWL $rows] PCH_B WEN0 WEN1 [range DL $bits] \
        [range DLB $bits] $outputs VDD VDDA VSS $array]]
    lappend out ""
    lappend out "* COLUMN MUX"
    for {set b 0} {$b < $bits} {incr b} {
        set inputs "SO[expr {2 * $b}] SO[expr {2 * $b + 1}]"
        if {$array ne "cambra_array" && $b > 0} { set inputs "VSS VSS" }
        lappend out "XMUX$b $inputs SEL SELB DO$b VDD VSS cambra_colmux"
    }
    lappend out ""
    lappend out "* CONTROL WIRE LOADS"
    lappend out [wrap [concat XWIRES $control_nets VSS cambra_wires]]
    lappend out ".ends"
    return $out
}

set out {}
lappend out "* Generated by scripts/gen_macro.tcl; edit the script, not this file."
lappend out {*}[macro_lines cambra cambra_array]

# Every wire from the control to the blocks it drives and back. The array carries its bitlines and
# wordlines, and the decoder its predecode lines and the replica wordline.
lappend out ""
lappend out "* WIRES"
lappend out [wrap [concat .subckt cambra_wires $control_nets VSS]]
foreach a {AL1 AL2 AL3 AL4} {
    lappend out "C$a $a VSS [fF $load(address)]"
}
lappend out "CWPH WPH VSS [fF $load(phase)]"
lappend out "CRPH RPH VSS [fF $load(read_phase)]"
lappend out "CSEL SEL VSS [fF $load(sel)]"
lappend out "CSELB SELB VSS [fF $load(sel)]"
lappend out "CRWLR RWLR VSS [fF $load(replica_lead)]"
for {set b 0} {$b < $bits} {incr b} {
    lappend out "CDO$b DO$b VSS [fF $load(dout)]"
}
lappend out "CPCH PCH_B VSS [fF $load(pch_b)]"
lappend out "CWEN0 WEN0 VSS [fF $load(wen)]"
lappend out "CWEN1 WEN1 VSS [fF $load(wen)]"
for {set b 0} {$b < $bits} {incr b} {
    lappend out "CDL$b DL$b VSS [fF $load(data$b)]"
    lappend out "CDLB$b DLB$b VSS [fF $load(data$b)]"
}
lappend out ".ends"
set file [open [file join $root cells cambra.sp] w]
puts $file [join $out "\n"]
close $file

# READ PATH
set out {}
lappend out "* Generated by scripts/gen_macro.tcl; edit the script, not this file."
lappend out {*}[macro_lines cambra_path cambra_path_array]
lappend out ""
lappend out [wrap [concat .subckt cambra_path_array [range WWL $rows] [range RWL $rows] PCH_B WEN0 WEN1 \
    [range D $bits] [range DB $bits] SO0 SO1 VDD VDDA VSS]]
lappend out "* COLUMNS OF BIT 0"
for {set c 0} {$c < 2} {incr c} {
    lappend out [wrap [concat XCOL$c [range WWL $rows] [range RWL $rows] RBL$c WBL$c WBLB$c PCH_B \
        WEN$c D0 DB0 SO$c VDD VDDA VSS cambra_column]]
}
lappend out "* OTHER COLUMNS"
for {set r 0} {$r < $rows} {incr r} {
    lappend out "CWWL$r WWL$r VSS {14*c_wwl_ff*1e-15}"
    lappend out "CRWL$r RWL$r VSS {14*c_rwl_ff*1e-15}"
}
lappend out "CPCH PCH_B VSS {14*c_pch_ff*1e-15}"
lappend out "CWEN0 WEN0 VSS {7*c_wen_ff*1e-15}"
lappend out "CWEN1 WEN1 VSS {7*c_wen_ff*1e-15}"
for {set b 1} {$b < $bits} {incr b} {
    lappend out "CD$b D$b VSS {2*c_d_ff*1e-15}"
    lappend out "CDB$b DB$b VSS {2*c_db_ff*1e-15}"
}
lappend out ".ends"
set file [open [file join $root cells cambra_path.sp] w]
puts $file [join $out "\n"]
close $file

# START STATE
# Left to the operating point, every cell settles at its metastable point (Q = QB near VDD/2), and
# a later access that resolves many of them together can stop the transient with 'Timestep too
# small'. Benches include this file after the instance XDUT so that every word starts at 0x00.
set out {}
lappend out "* Generated by scripts/gen_macro.tcl; edit the script, not this file."
lappend out "* Every cell of the instance XDUT stores 0."
for {set c 0} {$c < $columns} {incr c} {
    set nodes {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend nodes "v(xdut.xarr.xcol$c.q$r)=0" "v(xdut.xarr.xcol$c.qb$r)={vdd}"
    }
    lappend out [wrap [concat .ic $nodes]]
}
set file [open [file join $root cells cambra_start.ic] w]
puts $file [join $out "\n"]
close $file
