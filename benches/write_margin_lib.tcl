source [file join [file dirname [info script]] .. tools snm snm.tcl]

namespace eval write_margin {}

# STRICT READ

# The file is ngspice wrdata output with wr_singlescale and wr_vecnames set:
# a header line, then one line per point with the sweep value, S, Q, QB, WBL
# and WBLB. Points are returned as {S Q QB WBL WBLB}.
proc write_margin::read_sweep {path points_per_segment} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected {v-sweep v(s) v(q) v(qb) v(wbl) v(wblb)}
    if {[regexp -all -inline {\S+} [string tolower [lindex $lines 0]]] ne $expected} {
        error "$path has header \"[lindex $lines 0]\", expected \"$expected\""
    }
    set lines [lrange $lines 1 end]
    set count [expr {4 * $points_per_segment + 1}]
    if {[llength $lines] != $count} {
        error "$path has [llength $lines] points, expected $count"
    }

    set step [expr {1.0 / $points_per_segment}]
    set points {}
    set k 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$path point $k has [llength $fields] fields, expected 6"
        }
        set values {}
        foreach field $fields {
            lappend values [snm::number $field "$path point $k"]
        }
        set s [lindex $values 1]
        if {abs($s - $k * $step) > 1e-6} {
            error "$path point $k is at S = $s, expected [expr {$k * $step}]"
        }
        lappend points [lrange $values 1 end]
        incr k
    }
    return $points
}

# FLIP POINTS

# State at one point: +1 for Q = 1, -1 for Q = 0, 0 when neither node is
# within a quarter of VDD of its rail.
proc write_margin::state {point vdd} {
    lassign $point s q qb
    set split [expr {$q - $qb}]
    if {$split > 0.5 * $vdd} {
        return 1
    }
    if {$split < -0.5 * $vdd} {
        return -1
    }
    return 0
}

# Bitline voltage where Q - QB changes sign between segment ends from and to.
# A sign change through samples that are exactly zero is placed in the middle
# of those samples, so a flip that lands on a sample is not missed.
proc write_margin::flip {points points_per_segment from to bitline name} {
    set column [expr {$bitline eq "wbl" ? 3 : 4}]
    set flips {}
    set last {}
    for {set k [expr {$from * $points_per_segment}]} {$k <= $to * $points_per_segment} {incr k} {
        lassign [lindex $points $k] s q qb
        set d [expr {$q - $qb}]
        if {$d == 0.0} {
            continue
        }
        if {$last ne "" && ($d > 0.0) != ($d0 > 0.0)} {
            if {$last == $k - 1} {
                set v0 [lindex $points $last $column]
                set v1 [lindex $points $k $column]
                lappend flips [expr {$v0 + ($v1 - $v0) * $d0 / ($d0 - $d)}]
            } else {
                set v0 [lindex $points [expr {$last + 1}] $column]
                set v1 [lindex $points [expr {$k - 1}] $column]
                lappend flips [expr {($v0 + $v1) / 2.0}]
            }
        }
        set last $k
        set d0 $d
    }
    if {[llength $flips] == 0} {
        error "the cell never flips while [string toupper $bitline] falls to 0 ($name)"
    }
    if {[llength $flips] > 1} {
        error "the cell flips [llength $flips] times while [string toupper $bitline] falls ($name)"
    }
    return [lindex $flips 0]
}

# Flip voltages of both directions in volts, as a dict with keys write0,
# write1 and margin
proc write_margin::measure {points points_per_segment vdd} {
    foreach {s wanted what} {
        0 1 "Q = 1 forced"
        1 1 "Q = 1 held half-selected"
        2 -1 "Q = 0 written"
        3 -1 "Q = 0 held half-selected"
        4 1 "Q = 1 written"
    } {
        set point [lindex $points [expr {$s * $points_per_segment}]]
        if {[state $point $vdd] != $wanted} {
            lassign $point sweep q qb
            error "at S = $s the cell is not in the state expected ($what): Q = $q, QB = $qb"
        }
    }
    foreach {from to} {0 1 2 3} {
        set held [state [lindex $points [expr {$from * $points_per_segment}]] $vdd]
        for {set k [expr {$from * $points_per_segment}]} {$k <= $to * $points_per_segment} {incr k} {
            if {[state [lindex $points $k] $vdd] != $held} {
                error "the cell changes state while a bitline rises (S = [lindex $points $k 0])"
            }
        }
    }

    set write0 [flip $points $points_per_segment 1 2 wbl "writing 0"]
    set write1 [flip $points $points_per_segment 3 4 wblb "writing 1"]
    return [dict create write0 $write0 write1 $write1 margin [expr {min($write0, $write1)}]]
}
