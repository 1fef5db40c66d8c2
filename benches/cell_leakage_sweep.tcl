# Usage: tclsh benches/cell_leakage_sweep.tcl ?corner? ?temp? ?vret?
# Retention leakage of one cambra_bitcell per path while one device group at a
# time is resized. Defaults: ff, 85 C, VDDA 0.8 V, VDD 1.32 V. Runs ngspice in
# build/cell_leakage_sweep/ and prints one table line per size.
#
# The cell stores 1 with WWL = RWL = 0, WBL = WBLB = VDDA and RBL = VDD, so
# the read driver is on and WBLB sees the off pass gate. Currents are averaged
# over the last 20 ns of a 100 ns transient started from the stored state,
# because a failed operating point would quietly fall back to a transient.

set root [file normalize [file join [file dirname [info script]] ..]]
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "ff"}]
set temp [expr {[llength $argv] > 1 ? [lindex $argv 1] : 85}]
set vret [expr {[llength $argv] > 2 ? [lindex $argv 2] : 0.8}]
set vdd 1.32

# Widths and lengths tried per group, within the kit's minimum L of 0.45 um
# (thick-oxide NMOS), 0.40 um (thick-oxide PMOS) and 0.13 um (thin oxide)
set groups {
    pull_up     {XPU_L XPU_R} {0.30 0.40 0.60} {0.40 0.60 0.80}
    pull_down   {XPD_L XPD_R} {0.45 0.60 0.80} {0.45 0.60}
    pass_gate   {XPG_L XPG_R} {0.30 0.40 0.60} {0.45 0.60}
    read_driver {XRD}         {0.15 0.20 0.30} {0.13 0.18}
    read_foot   {XRA}         {0.60 1.20 1.60} {0.45 0.60}
}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "cell_leakage_sweep: PDK_ROOT is not set"
    exit 1
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
set folder [file join $root build cell_leakage_sweep]
file mkdir $folder

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
puts $channel "osdi $osdi"
close $channel
set env(SPICE_USERINIT_DIR) $folder

set channel [open [file join $root cells cambra_bitcell.sp] r]
set cell [read $channel]
close $channel

# NETLIST VARIANT

# Cell text with the w and l of the given instances replaced
proc resize {text instances width length} {
    set lines {}
    foreach line [split $text \n] {
        set name [lindex [regexp -inline {^\s*(\S+)} $line] 1]
        if {$name in $instances} {
            regsub {w=\S+} $line "w=${width}u" line
            regsub {l=\S+} $line "l=${length}u" line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Size of one instance in the cell text
proc size {text instance} {
    foreach line [split $text \n] {
        if {[regexp "^\\s*$instance\\s.*w=(\\S+)u\\s+l=(\\S+)u" $line -> width length]} {
            return [list $width $length]
        }
    }
    error "cell_leakage_sweep: no instance $instance in the cell"
}

# ONE RUN

proc leakage {celltext} {
    global folder models corner temp vret vdd
    set deck [file join $folder sweep.sp]
    set log [file join $folder sweep.log]
    file delete -force $log
    set channel [open $deck w]
    puts $channel "cambra_bitcell retention leakage"
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_$corner"
    puts $channel ".lib [file join $models cornerMOShv.lib] mos_$corner"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd vret=$vret"
    puts $channel $celltext
    puts $channel "VDDA VDDA 0 {vret}"
    puts $channel "VWWL WWL 0 0"
    puts $channel "VRWL RWL 0 0"
    puts $channel "VWBL WBL 0 {vret}"
    puts $channel "VWBLB WBLB 0 {vret}"
    puts $channel "VRBL RBL 0 {vdd}"
    puts $channel "XCELL WWL RWL WBL WBLB RBL Q QB VDDA 0 cambra_bitcell"
    puts $channel ".ic v(q)={vret} v(qb)=0"
    puts $channel ".save v(q) v(qb) i(vdda) i(vwbl) i(vwblb) i(vrbl)"
    puts $channel ".control"
    puts $channel "tran 1n 100n"
    puts $channel "meas tran core avg i(vdda) from=80n to=100n"
    puts $channel "meas tran wbl avg i(vwbl) from=80n to=100n"
    puts $channel "meas tran wblb avg i(vwblb) from=80n to=100n"
    puts $channel "meas tran rbl avg i(vrbl) from=80n to=100n"
    puts $channel "meas tran q find v(q) at=100n"
    puts $channel "meas tran qb find v(qb) at=100n"
    puts $channel "echo \"leak \$&core \$&wbl \$&wblb \$&rbl \$&q \$&qb\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    if {[catch {exec ngspice -b -o $log $deck > [file join $folder ngspice.out] 2>@ stderr} message]} {
        error "cell_leakage_sweep: ngspice failed: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^leak (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $text -> core wbl wblb rbl q qb]} {
        error "cell_leakage_sweep: no result in $log"
    }
    foreach value [list $core $wbl $wblb $rbl $q $qb] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "cell_leakage_sweep: \"$value\" in $log is not a number"
        }
    }
    if {$q < 0.9 * $vret || $qb > 0.1 * $vret} {
        error "cell_leakage_sweep: the cell lost its state (Q = $q, QB = $qb)"
    }

    # Source currents flow into the + node, so a supply that delivers current
    # reads negative.
    return [list [expr {-1e9 * $core}] [expr {-1e9 * ($wbl + $wblb)}] [expr {-1e9 * $rbl}]]
}

# SWEEP

proc row {group width length values} {
    lassign $values core write read
    if {$width ne "-"} {
        set width [format %.2f $width]
        set length [format %.2f $length]
    }
    puts [format "%-11s %5s %5s %8.3f %8.3f %8.3f %8.3f" $group $width $length \
        $core $write $read [expr {$core + $write + $read}]]
}

puts "$corner, [set temp] C, VDDA $vret V, VDD $vdd V, per cell in nA"
puts [format "%-11s %5s %5s %8s %8s %8s %8s" group w_um l_um core wbl rbl total]
row chosen - - [leakage $cell]
foreach {group instances widths lengths} $groups {
    lassign [size $cell [lindex $instances 0]] width0 length0
    foreach width $widths {
        row $group $width $length0 [leakage [resize $cell $instances $width $length0]]
    }
    foreach length $lengths {
        row $group $width0 $length [leakage [resize $cell $instances $width0 $length]]
    }
}
