# A field is a dict with keys xs (V(Q), inner sweep), ys (V(QB), outer sweep),
# fx and fy (lists of rows, one per ys value, holding the current that the
# cell drives into Q and into QB at each grid point). The Q nullcline is the
# zero contour of fx, the QB nullcline that of fy.

namespace eval snm {
    namespace export axis read_grid analyse
}

# GRID AXIS

# The grid runs one step past both rails so that a stable point sitting on a
# rail still lies inside the grid and gives a proper sign change.
proc snm::axis {v steps} {
    set step [expr {double($v) / $steps}]
    set values {}
    for {set k -1} {$k <= $steps + 1} {incr k} {
        lappend values [expr {$k * $step}]
    }
    return $values
}

# STRICT NUMBERS

proc snm::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "snm: $where: \"$text\" is not a number"
    }
    set value [expr {double($text)}]
    if {!($value == $value) || abs($value) > 1e300} {
        error "snm: $where: \"$text\" is not a finite number"
    }
    return $value
}

# GRID FILE
#
# The file is ngspice wrdata output with wr_singlescale and wr_vecnames set:
# a header line, then one line per point with the sweep value, V(Q), V(QB),
# I(VQ) and I(VQB). I(VQ) is the current from node Q through the holding
# source, which is the current the cell drives into Q.

proc snm::read_grid {path xs ys} {
    if {![file readable $path]} {
        error "snm: grid file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "snm: grid file $path is empty"
    }

    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set expected {v-sweep v(q) v(qb) i(vq) i(vqb)}
    if {$header ne $expected} {
        error "snm: grid file $path has header \"[lindex $lines 0]\", expected \"$expected\""
    }
    set lines [lrange $lines 1 end]

    set nx [llength $xs]
    set ny [llength $ys]
    if {[llength $lines] != $nx * $ny} {
        error "snm: grid file $path has [llength $lines] points, expected $nx x $ny = [expr {$nx * $ny}]"
    }
    set step [expr {abs([lindex $xs 1] - [lindex $xs 0])}]
    set tolerance [expr {1e-6 * $step + 1e-12}]

    set fx {}
    set fy {}
    set k 0
    foreach y $ys {
        set rowx {}
        set rowy {}
        foreach x $xs {
            set fields [regexp -all -inline {\S+} [lindex $lines $k]]
            incr k
            if {[llength $fields] != 5} {
                error "snm: grid file $path line [expr {$k + 1}] has [llength $fields] fields, expected 5"
            }
            set values {}
            foreach field $fields {
                lappend values [number $field "grid file $path line [expr {$k + 1}]"]
            }
            lassign $values sweep vq vqb iq iqb
            if {abs($vq - $x) > $tolerance || abs($vqb - $y) > $tolerance} {
                error "snm: grid file $path line [expr {$k + 1}] is at V(Q) = $vq, V(QB) = $vqb, expected $x, $y (sweep order or range differs)"
            }
            lappend rowx $iq
            lappend rowy $iqb
        }
        lappend fx $rowx
        lappend fy $rowy
    }
    return [dict create xs $xs ys $ys fx $fx fy $fy]
}

# NULLCLINE TRACING

# Zero crossings of one sampled line, as positions along the line. An exact
# zero counts once, at its own sample.
proc snm::line_zeros {positions values} {
    set zeros {}
    set n [llength $values]
    for {set i 0} {$i < $n} {incr i} {
        set f0 [lindex $values $i]
        if {$f0 == 0.0} {
            lappend zeros [lindex $positions $i]
            continue
        }
        if {$i + 1 < $n} {
            set f1 [lindex $values [expr {$i + 1}]]
            if {($f0 < 0.0 && $f1 > 0.0) || ($f0 > 0.0 && $f1 < 0.0)} {
                set p0 [lindex $positions $i]
                set p1 [lindex $positions [expr {$i + 1}]]
                lappend zeros [expr {$p0 + ($p1 - $p0) * $f0 / ($f0 - $f1)}]
            }
        }
    }
    return $zeros
}

# Points of the zero contour of one current, found along every grid row and
# every grid column. Each point is {c t} with c = x - y and t = x + y.
proc snm::contour {xs ys rows} {
    set points {}
    foreach y $ys row $rows {
        foreach x [line_zeros $xs $row] {
            lappend points [list [expr {$x - $y}] [expr {$x + $y}]]
        }
    }
    set nx [llength $xs]
    for {set i 0} {$i < $nx} {incr i} {
        set x [lindex $xs $i]
        set column {}
        foreach row $rows {
            lappend column [lindex $row $i]
        }
        foreach y [line_zeros $ys $column] {
            lappend points [list [expr {$x - $y}] [expr {$x + $y}]]
        }
    }

    # A grid point with an exact zero is found by its row and its column.
    set unique {}
    set last ""
    foreach point [lsort -real -index 0 $points] {
        if {$last ne "" && [lindex $point 0] == [lindex $last 0]} {
            continue
        }
        lappend unique $point
        set last $point
    }
    return $unique
}

# Position t along the diagonal x - y = c, interpolated on a contour sorted by c.
proc snm::at {points c} {
    set n [llength $points]
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $c} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] c0 t0
    lassign [lindex $points $high] c1 t1
    if {$c1 == $c0} {
        return $t0
    }
    return [expr {$t0 + ($t1 - $t0) * ($c - $c0) / ($c1 - $c0)}]
}

# SQUARE FIT
#
# Both nullclines fall monotonically, so the largest square in a lobe has two
# opposite corners on the two nullclines and its diagonal on a line x - y = c.
# Along that line the square's side is half the difference of x + y between
# the nullclines. gap(c) is that difference, Q nullcline minus QB nullcline;
# it is positive in the lobe of the Q = 1 state and negative in the other.

proc snm::analyse {field} {
    set xs [dict get $field xs]
    set ys [dict get $field ys]
    foreach key {fx fy} {
        set rows [dict get $field $key]
        if {[llength $rows] != [llength $ys]} {
            error "snm: field $key has [llength $rows] rows, expected [llength $ys]"
        }
        foreach row $rows {
            if {[llength $row] != [llength $xs]} {
                error "snm: field $key has a row of [llength $row] values, expected [llength $xs]"
            }
            foreach value $row {
                number $value "field $key"
            }
        }
    }

    set qline [contour $xs $ys [dict get $field fx]]
    set qbline [contour $xs $ys [dict get $field fy]]
    if {[llength $qline] < 2 || [llength $qbline] < 2} {
        error "snm: a nullcline has fewer than two points on the grid"
    }

    set cmin [expr {max([lindex $qline 0 0], [lindex $qbline 0 0])}]
    set cmax [expr {min([lindex $qline end 0], [lindex $qbline end 0])}]
    if {$cmin >= $cmax} {
        error "snm: the nullclines share no diagonal on the grid"
    }

    set cs {}
    foreach point [concat $qline $qbline] {
        set c [lindex $point 0]
        if {$c >= $cmin && $c <= $cmax} {
            lappend cs $c
        }
    }
    set cs [lsort -real -unique [concat $cs [list $cmin $cmax]]]
    set gaps {}
    foreach c $cs {
        lappend gaps [expr {[at $qline $c] - [at $qbline $c]}]
    }

    # Crossings of the two nullclines
    set crossings [line_zeros $cs $gaps]
    set count [llength $crossings]
    if {$count == 0} {
        error "snm: the nullclines never cross on the grid"
    }

    if {$count >= 3} {
        set split [lindex $crossings [expr {$count / 2}]]
        set low [lindex $crossings 0]
        set high [lindex $crossings end]
        set lobe1 [lobe $cs $gaps $split $high 1.0]
        set lobe0 [lobe $cs $gaps $low $split -1.0]
        set snm [expr {min($lobe1, $lobe0)}]
    } else {
        # One state is lost. The surviving crossing sits near one end of the
        # diagonal range, and the lost lobe lies on its long side, where the
        # nullclines no longer cross. That lobe is scored by the nearest
        # approach of the nullclines, which is negative.
        set split [lindex $crossings 0]
        foreach c $crossings {
            if {min($c - $cmin, $cmax - $c) < min($split - $cmin, $cmax - $split)} {
                set split $c
            }
        }
        if {$cmax - $split > $split - $cmin} {
            set lobe1 [approach $cs $gaps $split 1.0]
            set lobe0 0.0
        } else {
            set lobe1 0.0
            set lobe0 [approach $cs $gaps $split -1.0]
        }
        set snm [expr {min($lobe1, $lobe0)}]
    }
    return [dict create snm $snm lobe1 $lobe1 lobe0 $lobe0 crossings $count]
}

# Largest half-gap of the given sign between two crossings
proc snm::lobe {cs gaps from to sign} {
    set best 0.0
    foreach c $cs gap $gaps {
        if {$c > $from && $c < $to} {
            set best [expr {max($best, $sign * $gap / 2.0)}]
        }
    }
    return $best
}

# Score of the long side of a lone crossing (sign +1 above it, -1 below it).
# Walk away from the crossing while the nullclines separate, then take their
# closest approach beyond. Never positive, because the side holds no eye.
proc snm::approach {cs gaps split sign} {
    set side {}
    foreach c $cs gap $gaps {
        if {$sign * ($c - $split) > 0} {
            lappend side [expr {$sign * $gap / 2.0}]
        }
    }
    if {$sign < 0} {
        set side [lreverse $side]
    }
    set k 0
    set n [llength $side]
    while {$k + 1 < $n && [lindex $side [expr {$k + 1}]] <= [lindex $side $k]} {
        incr k
    }
    set best -Inf
    foreach value [lrange $side $k end] {
        set best [expr {max($best, $value)}]
    }
    if {$best == -Inf || $best > 0.0} {
        return 0.0
    }
    return $best
}
