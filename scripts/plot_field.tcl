#!/usr/bin/env tclsh
# Usage: tclsh scripts/plot_field.tcl GRID OUT.png [TITLE]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts png.tcl]
source [file join $root scripts raster.tcl]
source [file join $root tools snm snm.tcl]

proc fail {message} {
    puts stderr "plot_field: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh scripts/plot_field.tcl GRID OUT.png \[TITLE\]"
}
lassign $argv grid output title
if {![file readable $grid]} {
    fail "$grid is missing"
}

# GRID AXIS
# The grid holds (steps + 3) squared points from -V/steps to V + V/steps, so
# its supply and step count follow from its length and its first point.
set channel [open $grid r]
set lines [split [string trim [read $channel]] \n]
close $channel
set count [expr {int(round(sqrt([llength $lines] - 1)))}]
set steps [expr {$count - 3}]
if {$steps < 2} {
    fail "$grid is too small for a field"
}
set first [lindex [regexp -all -inline {\S+} [lindex $lines 1]] 1]
if {[catch {snm::number $first "$grid first point"} first]} {
    fail $first
}
set supply [expr {round(-$first * $steps * 1e6) / 1e6}]
set axis [snm::axis $supply $steps]

# MARGIN
if {[catch {snm::read_grid $grid $axis $axis} field]} {
    fail $field
}
if {[catch {snm::analyse $field} result]} {
    fail $result
}
if {[dict get $result crossings] < 3} {
    fail "the field has [dict get $result crossings] nullcline crossings, so there is no pair of lobes to draw"
}
set qline [snm::contour $axis $axis [dict get $field fx]]
set qbline [snm::contour $axis $axis [dict get $field fy]]

# SQUARES
# analyse gives each lobe's side but not its place. The square sits on the
# diagonal x - y = c where half the gap between the nullclines equals that
# side, so the diagonal is found among the contour points by its gap.
set cmin [expr {max([lindex $qline 0 0], [lindex $qbline 0 0])}]
set cmax [expr {min([lindex $qline end 0], [lindex $qbline end 0])}]
set squares {}
foreach {key sign} {lobe1 1.0 lobe0 -1.0} {
    set lobe_side [dict get $result $key]
    set best ""
    foreach point [concat $qline $qbline] {
        set c [lindex $point 0]
        if {$c < $cmin || $c > $cmax} {
            continue
        }
        set tq [snm::at $qline $c]
        set tqb [snm::at $qbline $c]
        set miss [expr {abs($sign * ($tq - $tqb) / 2.0 - $lobe_side)}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $c $tq $tqb]
        }
    }
    lassign $best miss c tq tqb
    if {$miss > 1e-9} {
        fail "no diagonal gives the $key side of [expr {1000 * $lobe_side}] mV"
    }
    lappend squares $key $lobe_side [expr {($tq + $c) / 2}] [expr {($tq - $c) / 2}] \
        [expr {($tqb + $c) / 2}] [expr {($tqb - $c) / 2}]
}

# COLOURS
set black 0x000000
set qcolour 0x1f5fbf
set qbcolour 0xc8281e
set squarecolour 0x1e8c3c

# CANVAS
raster::new 520 570
set low [lindex $axis 0]
set high [lindex $axis end]
raster::frame 80 110 480 510 $low $high $low $high
if {$title eq ""} {
    set name [string map {snm_ "" .grid "" _ -} [file tail $grid]]
    set title [format "cambra_bitcell %s, %.2f V" $name $supply]
}
raster::text 260 20 $title $black 2 c
raster::grid
raster::clip 81 111 479 509

# VECTOR FIELD
# Arrows show direction only, darker where the cell drives more current.
set stride [expr {max(1, int(round($steps / 10.0)))}]
set xs [dict get $field xs]
set spacing [expr {(480 - 80) * $stride / double($steps + 2)}]
set length [expr {0.7 * $spacing}]
set magnitudes {}
foreach rowx [dict get $field fx] rowy [dict get $field fy] {
    foreach ix $rowx iy $rowy {
        lappend magnitudes [expr {log10(hypot($ix, $iy) + 1e-15)}]
    }
}
set weakest [tcl::mathfunc::min {*}$magnitudes]
set strongest [tcl::mathfunc::max {*}$magnitudes]
for {set j 1} {$j <= $steps + 1} {incr j $stride} {
    set y [lindex $xs $j]
    for {set i 1} {$i <= $steps + 1} {incr i $stride} {
        set x [lindex $xs $i]
        set ix [lindex [dict get $field fx] $j $i]
        set iy [lindex [dict get $field fy] $j $i]
        set size [expr {hypot($ix, $iy)}]
        if {$size == 0.0} {
            continue
        }
        set shade [expr {(log10($size + 1e-15) - $weakest) / ($strongest - $weakest + 1e-12)}]
        set level [expr {int(200 - 150 * $shade)}]
        set colour [expr {($level << 16) | ($level << 8) | $level}]
        set h [raster::px $x]
        set v [raster::py $y]
        set dx [expr {$length * $ix / $size}]
        set dy [expr {-$length * $iy / $size}]
        raster::arrow [expr {$h - $dx / 2}] [expr {$v - $dy / 2}] [expr {$h + $dx / 2}] [expr {$v + $dy / 2}] $colour
    }
}

# NULLCLINES
# Contour points sorted by x - y follow each falling nullcline in order. A
# jump of more than two grid steps is a break, not a segment.
set gap [expr {2.0 * $supply / $steps}]
foreach points [list $qline $qbline] colour [list $qcolour $qbcolour] {
    set last ""
    foreach point $points {
        lassign $point c t
        set x [expr {($t + $c) / 2}]
        set y [expr {($t - $c) / 2}]
        if {$last ne ""} {
            lassign $last x0 y0
            if {abs($x - $x0) <= $gap && abs($y - $y0) <= $gap} {
                raster::line [raster::px $x0] [raster::py $y0] [raster::px $x] [raster::py $y] $colour 2
            }
        }
        set last [list $x $y]
    }
}

# LARGEST SQUARES
foreach {key lobe_side x0 y0 x1 y1} $squares {
    raster::box [raster::px $x0] [raster::py $y0] [raster::px $x1] [raster::py $y1] $squarecolour 2
    set h [expr {([raster::px $x0] + [raster::px $x1]) / 2}]
    set v [expr {([raster::py $y0] + [raster::py $y1]) / 2}]
    raster::fill [expr {$h - 28}] [expr {$v - 7}] [expr {$h + 28}] [expr {$v + 7}] 0xffffff
    raster::text $h $v [format "%.1f mV" [expr {1000 * $lobe_side}]] $squarecolour 1 c
}

# AXES AND KEY
raster::axes "V(Q) (V)" "V(QB) (V)"
raster::line 90 50 110 50 $qcolour 2
raster::text 116 50 "Q nullcline, I(VQ) = 0" $black
raster::line 290 50 310 50 $qbcolour 2
raster::text 316 50 "QB nullcline, I(VQB) = 0" $black
raster::box 95 62 105 72 $squarecolour 2
raster::text 116 67 [format "largest square in each lobe, SNM %.1f mV" [expr {1000 * [dict get $result snm]}]] $black
raster::arrow 92 84 108 84 0x606060
raster::text 116 84 "direction of (I(VQ), I(VQB)), darker for more current" $black

set bytes [raster::write $output $title "Generated by scripts/plot_field.tcl from [file tail $grid]"]
puts [format "%s: snm %.2f mV (lobe0 %.2f, lobe1 %.2f), %.1f kB" $output \
    [expr {1000 * [dict get $result snm]}] [expr {1000 * [dict get $result lobe0]}] \
    [expr {1000 * [dict get $result lobe1]}] [expr {$bytes / 1000.0}]]
