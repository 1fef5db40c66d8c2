package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# A copy of the tool can be tested in place of the real one.
if {[info exists env(SNM_LIBRARY)]} {
    source $env(SNM_LIBRARY)
} else {
    source [file join $root tools snm snm.tcl]
}

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# HELPERS

proc median {a b c} {
    return [lindex [lsort -real [list $a $b $c]] 1]
}

# Field of two ideal step inverters. The Q nullcline is x = v below y = qtrip
# and x = 0 above it; the QB nullcline is y = v left of x = qbtrip and
# y = qblow right of it. The currents are continuous and piecewise linear.
proc step_field {v qtrip qbtrip {qblow 0.0}} {
    set xs [snm::axis $v 50]
    set gain 10.0
    set fx {}
    set fy {}
    foreach y $xs {
        set rowx {}
        set rowy {}
        foreach x $xs {
            lappend rowx [median [expr {-$x}] [expr {$gain * ($qtrip - $y)}] [expr {$v - $x}]]
            lappend rowy [median [expr {$qblow - $y}] [expr {$gain * ($qbtrip - $x)}] [expr {$v - $y}]]
        }
        lappend fx $rowx
        lappend fy $rowy
    }
    return [dict create xs $xs ys $xs fx $fx fy $fy]
}

# The same field with the roles of Q and QB exchanged
proc swap_nodes {field} {
    set transpose {}
    foreach key {fy fx} {
        set rows [dict get $field $key]
        set columns {}
        for {set i 0} {$i < [llength [lindex $rows 0]]} {incr i} {
            set column {}
            foreach row $rows {
                lappend column [lindex $row $i]
            }
            lappend columns $column
        }
        lappend transpose $columns
    }
    return [dict create xs [dict get $field ys] ys [dict get $field xs] \
        fx [lindex $transpose 0] fy [lindex $transpose 1]]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Grid file lines of a field, in the ngspice wrdata layout
proc grid_lines {field} {
    set lines [list "v-sweep v(q) v(qb) i(vq) i(vqb)"]
    foreach y [dict get $field ys] rowx [dict get $field fx] rowy [dict get $field fy] {
        foreach x [dict get $field xs] iq $rowx iqb $rowy {
            lappend lines [format "%.12e %.12e %.12e %.12e %.12e" $x $x $y $iq $iqb]
        }
    }
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ngspice run of one case deck in a scratch folder with the kit's models
proc run_case {deck} {
    global cases env
    set folder [makeDirectory snm_[file rootname [file tail $deck]]]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "osdi [file join $models osdi psp103.osdi]"
    puts $channel "setcs sourcepath = ( \$sourcepath [file join $models models] )"
    close $channel
    set env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b -o run.log [file join $cases $deck] > ngspice.out 2>@ stderr
    } finally {
        cd $here
    }
    return $folder
}

# Seevinck's rotated-curve SNM from the two transfer curves, per stored state.
# Each curve is a list of {Q QB} points. The rotation puts both curves on the
# axis u = (Q - QB) / sqrt(2); the square side is the vertical distance
# between them divided by sqrt(2).
proc seevinck {qcurve qbcurve} {
    set root2 [expr {sqrt(2.0)}]
    set rotated {}
    foreach curve [list $qcurve $qbcurve] {
        set points {}
        foreach point $curve {
            lassign $point q qb
            lappend points [list [expr {($q - $qb) / $root2}] [expr {($q + $qb) / $root2}]]
        }
        lappend rotated [lsort -real -index 0 $points]
    }
    set low [expr {max([lindex $rotated 0 0 0], [lindex $rotated 1 0 0])}]
    set high [expr {min([lindex $rotated 0 end 0], [lindex $rotated 1 end 0])}]

    set samples 4000
    set distances {}
    for {set k 0} {$k <= $samples} {incr k} {
        set u [expr {$low + ($high - $low) * $k / $samples}]
        set pair {}
        foreach points $rotated {
            set index 0
            while {[lindex $points [expr {$index + 1}] 0] < $u && $index + 2 < [llength $points]} {
                incr index
            }
            lassign [lindex $points $index] u0 v0
            lassign [lindex $points [expr {$index + 1}]] u1 v1
            lappend pair [expr {$u1 == $u0 ? $v0 : $v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
        }
        lappend distances [list $u [expr {[lindex $pair 0] - [lindex $pair 1]}]]
    }

    # The metastable point is the sign change nearest the middle of the range.
    set middle 0.0
    set best Inf
    for {set k 0} {$k < $samples} {incr k} {
        lassign [lindex $distances $k] u0 d0
        lassign [lindex $distances [expr {$k + 1}]] u1 d1
        if {$d0 * $d1 < 0 && abs($u0) < $best} {
            set best [expr {abs($u0)}]
            set middle $u0
        }
    }
    set one 0.0
    set zero 0.0
    foreach sample $distances {
        lassign $sample u d
        if {$u > $middle} {
            set one [expr {max($one, abs($d))}]
        } else {
            set zero [expr {max($zero, abs($d))}]
        }
    }
    return [list [expr {$one / $root2}] [expr {$zero / $root2}]]
}

# ANALYTIC FIELDS

test snm-step-1 {ideal step nullclines give VDD/2} -body {
    set result [snm::analyse [step_field 1.2 0.6 0.6]]
    list [within [dict get $result snm] 0.6 0.012] [dict get $result crossings]
} -result {1 3}

test snm-step-2 {ideal step nullclines give VDD/2 in both lobes} -body {
    set result [snm::analyse [step_field 1.2 0.6 0.6]]
    list [within [dict get $result lobe1] 0.6 0.012] [within [dict get $result lobe0] 0.6 0.012]
} -result {1 1}

test snm-step-3 {a step between grid lines is placed by interpolation} -body {
    set result [snm::analyse [step_field 1.0 0.41 0.5]]
    list [within [dict get $result snm] 0.41 0.002] [within [dict get $result lobe0] 0.5 0.002]
} -result {1 1}

test snm-unequal-1 {unequal lobes return the smaller} -body {
    set result [snm::analyse [step_field 1.0 0.4 0.5]]
    list [within [dict get $result snm] 0.4 0.008] \
        [within [dict get $result lobe1] 0.4 0.008] [within [dict get $result lobe0] 0.5 0.01]
} -result {1 1 1}

test snm-unequal-2 {unequal lobes with Q and QB exchanged return the smaller} -body {
    set result [snm::analyse [swap_nodes [step_field 1.0 0.4 0.5]]]
    list [within [dict get $result snm] 0.4 0.008] \
        [within [dict get $result lobe1] 0.5 0.01] [within [dict get $result lobe0] 0.4 0.008]
} -result {1 1 1}

test snm-unequal-3 {the smaller lobe wins when it is the Q = 0 lobe} -body {
    set result [snm::analyse [step_field 1.0 0.6 0.5]]
    list [within [dict get $result snm] 0.4 0.008] [within [dict get $result lobe0] 0.4 0.008]
} -result {1 1}

test snm-monostable-1 {a field with one stable state gives no positive margin} -body {
    set result [snm::analyse [step_field 1.0 0.5 0.5 0.6]]
    list [expr {[dict get $result snm] <= 0.0}] [expr {[dict get $result crossings] < 3}]
} -result {1 1}

test snm-monostable-2 {a lost Q = 0 state also gives no positive margin} -body {
    set result [snm::analyse [swap_nodes [step_field 1.0 0.5 0.5 0.6]]]
    expr {[dict get $result snm] <= 0.0}
} -result 1

# GRID FILES

set good [grid_lines [step_field 1.0 0.4 0.5]]
set axis [snm::axis 1.0 50]

test snm-read-1 {a clean grid file reads back to the same margin} -body {
    set path [write_lines [makeFile {} snm_good.grid] $good]
    set result [snm::analyse [snm::read_grid $path $axis $axis]]
    within [dict get $result snm] 0.4 0.008
} -result 1

test snm-read-2 {a truncated grid fails} -body {
    set path [write_lines [makeFile {} snm_truncated.grid] [lrange $good 0 end-60]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*points, expected 53 x 53*}

test snm-read-3 {a missing line fails} -body {
    set path [write_lines [makeFile {} snm_missing.grid] [lreplace $good 1400 1400]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*points, expected*}

test snm-read-4 {a nan far from any crossing fails} -body {
    set line [lreplace [lindex $good 2] 3 3 nan]
    set path [write_lines [makeFile {} snm_nan.grid] [lreplace $good 2 2 $line]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*"nan" is not a number*}

test snm-read-5 {an empty file fails} -body {
    snm::read_grid [makeFile {} snm_empty.grid] $axis $axis
} -returnCodes error -match glob -result {*is empty*}

test snm-read-6 {an empty field fails} -body {
    set line [lrange [lindex $good 10] 0 3]
    set path [write_lines [makeFile {} snm_short.grid] [lreplace $good 10 10 $line]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*has 4 fields, expected 5*}

test snm-read-7 {text far from any crossing fails} -body {
    set line [lreplace [lindex $good end] 4 4 overflow]
    set path [write_lines [makeFile {} snm_text.grid] [lreplace $good end end $line]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*"overflow" is not a number*}

test snm-read-8 {an infinite value fails} -body {
    set line [lreplace [lindex $good 5] 3 3 1e999]
    set path [write_lines [makeFile {} snm_inf.grid] [lreplace $good 5 5 $line]]
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*not a finite number*}

test snm-read-9 {a grid swept in the other order fails} -body {
    set path [write_lines [makeFile {} snm_order.grid] [grid_lines [swap_nodes [step_field 1.0 0.4 0.5]]]]
    set lines [list [lindex $good 0]]
    foreach line [lrange $good 1 end] {
        lassign $line sweep q qb iq iqb
        lappend lines "$qb $qb $q $iq $iqb"
    }
    write_lines $path $lines
    snm::read_grid $path $axis $axis
} -returnCodes error -match glob -result {*sweep order or range differs*}

test snm-read-10 {a grid for another supply fails} -body {
    set path [write_lines [makeFile {} snm_range.grid] $good]
    set other [snm::axis 1.2 50]
    snm::read_grid $path $other $other
} -returnCodes error -match glob -result {*sweep order or range differs*}

test snm-field-1 {a nan handed straight to the analysis fails} -body {
    set field [step_field 1.0 0.4 0.5]
    set rows [dict get $field fx]
    lset rows 0 0 NaN
    dict set field fx $rows
    snm::analyse $field
} -returnCodes error -match glob -result {*is not a number*}

# PLAIN 6T CELL AGAINST SEEVINCK

test snm-seevinck-1 {vector field agrees with rotated transfer curves on a plain 6T cell} -constraints ngspice -body {
    set folder [run_case snm_6t_field.sp]
    set axis08 [snm::axis 0.8 50]
    set field [snm::analyse [snm::read_grid [file join $folder snm_6t_field.grid] $axis08 $axis08]]

    set folder [run_case snm_6t_vtc.sp]
    set channel [open [file join $folder snm_6t_vtc.data] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set qcurve {}
    set qbcurve {}
    foreach line $lines {
        lassign $line sweep in q qb
        lappend qcurve [list $q $in]
        lappend qbcurve [list $in $qb]
    }
    lassign [seevinck $qcurve $qbcurve] one zero

    list [within [dict get $field lobe1] $one 0.010] [within [dict get $field lobe0] $zero 0.010] \
        [within [dict get $field snm] [expr {min($one, $zero)}] 0.010] \
        [expr {abs($one - $zero) > 0.02}]
} -result {1 1 1 1}

# BENCH DRIVER

test snm-bench-1 {the hold bench prints the margin of the bit cell} -constraints ngspice -body {
    set folder [makeDirectory snm_bench]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "osdi [file join $models osdi psp103.osdi]"
    close $channel
    set header [makeFile ".lib [file join $models models cornerMOSlv.lib] mos_tt\n.lib [file join $models models cornerMOShv.lib] mos_tt\n.temp 27\n.param vdd=1.2\n.param vret=0.8" snm_header.spice]
    set saved [array get env]
    set env(SPICE_USERINIT_DIR) $folder
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [file join $root cells cambra_bitcell.sp]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VRET) 0.8
    try {
        set output [exec tclsh [file join $root tools snm snm_bench.tcl] hold 2>@ stderr]
    } finally {
        array unset env SIGNOFF_*
        array set env $saved
    }
    regexp -line {^snm_mv = (\S+)$} $output -> snm
    expr {$snm > 200 && $snm < 400}
} -result 1

test snm-bench-2 {the bench fails on an unknown mode} -body {
    catch {exec tclsh [file join $root tools snm snm_bench.tcl] read 2>@1} output
    set output
} -match glob -result {*mode must be hold or half_select*}

cleanupTests
