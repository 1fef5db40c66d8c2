#!/usr/bin/env tclsh
# Usage: tclsh scripts/plot_curve.tcl TABLE OUT.png -x COLUMN -y COLUMN[:LABEL][,...]
#            [-where COLUMN=VALUE] [-by COLUMN] [-bylabel FORMAT] [-log] [-values]
#            [-title TEXT] [-xlabel TEXT] [-ylabel TEXT]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts png.tcl]
source [file join $root scripts raster.tcl]

proc fail {message} {
    puts stderr "plot_curve: $message"
    exit 1
}

# ARGUMENTS
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/plot_curve.tcl TABLE OUT.png -x COLUMN -y COLUMN\[:LABEL\],... \[options\]"
}
set options [dict create -x "" -y "" -where "" -by "" -bylabel "%s" -log 0 -values 0 -title "" -xlabel "" -ylabel ""]
set rest [lrange $argv 2 end]
while {[llength $rest] > 0} {
    set rest [lassign $rest name]
    if {$name in {-log -values}} {
        dict set options $name 1
        continue
    }
    if {![dict exists $options $name] || [llength $rest] == 0} {
        fail "unknown option or missing value: $name"
    }
    set rest [lassign $rest value]
    dict set options $name $value
}
lassign $argv table output
set xcolumn [dict get $options -x]
set bycolumn [dict get $options -by]
set ylog [dict get $options -log]
set series {}
foreach item [split [dict get $options -y] ,] {
    set parts [split $item :]
    lappend series [lindex $parts 0] [expr {[llength $parts] > 1 ? [lindex $parts 1] : [lindex $parts 0]}]
}
if {$xcolumn eq "" || [llength $series] == 0} {
    fail "-x and -y are required"
}

# TABLE
# Lines starting with # are notes. The first other line names the columns.
if {![file readable $table]} {
    fail "$table is missing"
}
set channel [open $table r]
set header {}
set rows {}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {$header eq ""} {
        set header $fields
        continue
    }
    if {[llength $fields] != [llength $header]} {
        fail "$table has a row of [llength $fields] fields under a header of [llength $header]: $line"
    }
    set row {}
    foreach name $header value $fields {
        dict set row $name $value
    }
    set keep 1
    foreach condition [dict get $options -where] {
        lassign [split $condition =] name value
        if {![dict exists $row $name]} {
            fail "$table has no column $name"
        }
        if {[dict get $row $name] != $value} {
            set keep 0
        }
    }
    if {$keep} {
        lappend rows $row
    }
}
close $channel
foreach {column label} [concat [list $xcolumn x] $series [expr {$bycolumn eq "" ? {} : [list $bycolumn by]}]] {
    if {[lsearch -exact $header $column] < 0} {
        fail "$table has no column $column"
    }
}

# CURVES
# One curve for each -y column and each value of the -by column, in x order
set groups [expr {$bycolumn eq "" ? [list ""] : [lsort -unique [lmap row $rows {dict get $row $bycolumn}]]}]
set curves {}
set xs {}
set ys {}
foreach {column label} $series {
    foreach group $groups {
        set points {}
        foreach row $rows {
            if {$bycolumn ne "" && [dict get $row $bycolumn] ne $group} {
                continue
            }
            set x [dict get $row $xcolumn]
            set y [dict get $row $column]
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                fail "$table has a value that is not a number in $xcolumn or $column"
            }
            if {$ylog && $y <= 0} {
                fail "$table has $column = $y, which a log axis cannot show"
            }
            lappend points [list $x $y]
            lappend xs $x
            lappend ys $y
        }
        lappend curves $column $label $group [lsort -real -index 0 $points]
    }
}
if {[llength $xs] == 0} {
    fail "$table has no rows"
}

# RANGES
set xmin [tcl::mathfunc::min {*}$xs]
set xmax [tcl::mathfunc::max {*}$xs]
set pad [expr {0.08 * ($xmax - $xmin + ($xmax == $xmin))}]
set xmin [expr {$xmin - $pad}]
set xmax [expr {$xmax + $pad}]
set ymin [tcl::mathfunc::min {*}$ys]
set ymax [tcl::mathfunc::max {*}$ys]
if {$ylog} {
    set ymin [expr {10.0 ** floor(log10($ymin))}]
    set ymax [expr {10.0 ** ceil(log10($ymax))}]
} else {
    set span [expr {$ymax - $ymin + ($ymax == $ymin)}]
    set ymin [expr {min(0.0, $ymin - 0.05 * $span)}]
    set ymax [expr {$ymax + 0.05 * $span}]
}

# COLOURS
# Colour follows the -y column, the line style the -by group.
set black 0x000000
set palette {0x1f5fbf 0xc8281e 0x1e8c3c 0x8c3cb4 0xd28c14}
set dashes [list {} {8 5} {2 4} {12 4}]

# CANVAS
set keys [expr {[llength $series] / 2 * [llength $groups]}]
set top [expr {50 + 16 * $keys}]
raster::new 560 [expr {$top + 370}]
raster::frame 90 $top 530 [expr {$top + 320}] $xmin $xmax $ymin $ymax $ylog
raster::text 280 20 [dict get $options -title] $black 2 c
raster::grid
raster::clip 91 [expr {$top + 1}] 529 [expr {$top + 319}]

set index 0
set key 0
foreach {column label} $series {
    set colour [lindex $palette [expr {$index % [llength $palette]}]]
    set style 0
    foreach {name text group points} $curves {
        if {$name ne $column} {
            continue
        }
        set dash [lindex $dashes [expr {$style % [llength $dashes]}]]
        set last ""
        foreach point $points {
            lassign $point x y
            set h [raster::px $x]
            set v [raster::py $y]
            if {$last ne ""} {
                raster::line {*}$last $h $v $colour 2 $dash
            }
            raster::fill [expr {$h - 2}] [expr {$v - 2}] [expr {$h + 2}] [expr {$v + 2}] $colour
            if {[dict get $options -values]} {
                set digits [expr {max(0, 2 - int(floor(log10(abs($y) + 1e-300))))}]
                raster::text $h [expr {$v - 11}] [format %.${digits}f $y] $colour 1 c
            }
            set last [list $h $v]
        }

        # KEY ENTRY
        raster::clip
        set v [expr {46 + 16 * $key}]
        raster::line 100 $v 130 $v $colour 2 $dash
        set entry $text
        if {$bycolumn ne ""} {
            append entry ", " [format [dict get $options -bylabel] $group]
        }
        raster::text 138 $v $entry $black
        raster::clip 91 [expr {$top + 1}] 529 [expr {$top + 319}]
        incr style
        incr key
    }
    incr index
}

raster::axes [dict get $options -xlabel] [dict get $options -ylabel]
set bytes [raster::write $output [dict get $options -title] "Generated by scripts/plot_curve.tcl from [file tail $table]"]
puts [format "%s: %d curves, %.1f kB" $output [expr {[llength $curves] / 4}] [expr {$bytes / 1000.0}]]
