#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "kit_rules: $message"
    exit 1
}

# LAYERS
# From the SG13G2 Layout Rules, section 2 (layer table)
set layer_table {
    activ       1/0   Activ
    nsd         7/0   nSD:drawing
    nsd_block   7/21  nSD:block
    metal1      8/0   Metal1
    metal2      10/0  Metal2
    psd         14/0  pSD
    ind         27/0  IND
    metal3      30/0  Metal3
    nwell       31/0  NWell
    pwell       46/0  PWell:drawing
    pwell_block 46/21 PWell:block
    metal4      50/0  Metal4
    metal5      67/0  Metal5
    topmetal2   134/0 TopMetal2
}
foreach {name key title} $layer_table {
    set layer_numbers($name) $key
    set checked($key) $title
}

# RULES
# LU.b from section 7.2.2, M1.e and M1.f from 5.16, Mn.e and Mn.f from 5.17,
# TM2.bR from 5.25. Values in um: width above which a line is wide, parallel
# run above which the rule applies, and the minimum space.
set lu_b_limit 20.0
set spacing_rules {
    metal1_wide_space    metal1    0.30  1.0 0.22
    metal2_wide_space    metal2    0.39  1.0 0.24
    metal3_wide_space    metal3    0.39  1.0 0.24
    metal4_wide_space    metal4    0.39  1.0 0.24
    metal5_wide_space    metal5    0.39  1.0 0.24
    metal1_10um_space    metal1    10.0 10.0 0.60
    metal2_10um_space    metal2    10.0 10.0 0.60
    metal3_10um_space    metal3    10.0 10.0 0.60
    metal4_10um_space    metal4    10.0 10.0 0.60
    metal5_10um_space    metal5    10.0 10.0 0.60
    topmetal2_wide_space topmetal2 5.0  50.0 5.0
}

# GDSII RECORDS
# record type: name and data type (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 string)
array set record_kinds {
    0 {HEADER 2}     1 {BGNLIB 2}     2 {LIBNAME 6}    3 {UNITS 5}
    4 {ENDLIB 0}     5 {BGNSTR 2}     6 {STRNAME 6}    7 {ENDSTR 0}
    8 {BOUNDARY 0}   9 {PATH 0}       10 {SREF 0}      11 {AREF 0}
    12 {TEXT 0}      13 {LAYER 2}     14 {DATATYPE 2}  15 {WIDTH 3}
    16 {XY 3}        17 {ENDEL 0}     18 {SNAME 6}     19 {COLROW 2}
    21 {NODE 0}      22 {TEXTTYPE 2}  23 {PRESENTATION 1}
    25 {STRING 6}    26 {STRANS 1}    27 {MAG 5}       28 {ANGLE 5}
    31 {REFLIBS 6}   32 {FONTS 6}     33 {PATHTYPE 2}  34 {GENERATIONS 2}
    35 {ATTRTABLE 6} 38 {ELFLAGS 1}   42 {NODETYPE 2}  43 {PROPATTR 2}
    44 {PROPVALUE 6} 45 {BOX 0}       46 {BOXTYPE 2}   47 {PLEX 3}
    48 {BGNEXTN 3}   49 {ENDEXTN 3}   50 {TAPENUM 2}   51 {TAPECODE 2}
    52 {STRCLASS 1}  54 {FORMAT 2}    55 {MASK 6}      56 {ENDMASKS 0}
    57 {LIBDIRSIZE 2} 58 {SRFNAME 6}  59 {LIBSECUR 2}
}
array set value_sizes {0 0 1 2 2 2 3 4 5 8 6 1}
set element_kinds {BOUNDARY PATH SREF AREF TEXT NODE BOX}
set element_fields {LAYER DATATYPE WIDTH XY SNAME COLROW TEXTTYPE PRESENTATION STRING
    STRANS MAG ANGLE PATHTYPE ELFLAGS NODETYPE PROPATTR PROPVALUE BOXTYPE PLEX BGNEXTN ENDEXTN}

# Excess-64 base-16 real
proc gds_real {bits} {
    set sign [expr {($bits >> 63) & 1 ? -1.0 : 1.0}]
    set exponent [expr {(($bits >> 56) & 0x7f) - 64}]
    set mantissa [expr {$bits & 0xffffffffffffff}]
    return [expr {$sign * $mantissa / 72057594037927936.0 * pow(16.0, $exponent)}]
}

proc decode {kind body} {
    switch -- $kind {
        1 { binary scan $body Su value }
        2 { binary scan $body S* value }
        3 { binary scan $body I* value }
        5 {
            binary scan $body Wu* words
            set value {}
            foreach word $words {
                lappend value [gds_real $word]
            }
        }
        6 { set value [string trimright $body \x00] }
        default { set value {} }
    }
    return $value
}

proc read_stream {path} {
    global record_kinds value_sizes element_kinds element_fields
    global references units

    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    if {[catch {open $path rb} channel]} {
        fail "cannot read $path: $channel"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        fail "$path is empty"
    }

    set position 0
    set structure ""
    set element {}
    set ended 0
    while {$position < $size} {
        # Some writers pad the stream to whole blocks after ENDLIB.
        if {$ended} {
            if {[string trim [string range $data $position end] \x00] ne ""} {
                fail "$path: data after ENDLIB at byte $position"
            }
            break
        }
        if {$size - $position < 4} {
            fail "$path: truncated record at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$position == 0 && ($type != 0 || $kind != 2 || $length != 6)} {
            fail "$path: not a GDSII stream"
        }
        if {$length < 4 || $length % 2} {
            fail "$path: garbled record at byte $position (length $length)"
        }
        if {$position + $length > $size} {
            fail "$path: truncated record at byte $position"
        }
        if {![info exists record_kinds($type)]} {
            fail "$path: garbled record at byte $position (unknown type $type)"
        }
        lassign $record_kinds($type) name expected
        set bytes [expr {$length - 4}]
        if {$kind != $expected || ($expected == 0 && $bytes > 0)
                || ($expected != 0 && $bytes % $value_sizes($expected))} {
            fail "$path: garbled $name record at byte $position"
        }
        set value [decode $kind [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]]
        set at $position
        incr position $length

        if {[llength $element]} {
            if {$name eq "ENDEL"} {
                finish_element $path $structure $element
                set element {}
            } elseif {$name in $element_fields} {
                dict set element $name $value
            } else {
                fail "$path: unexpected $name record inside an element at byte $at"
            }
            continue
        }
        switch -- $name {
            HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - GENERATIONS - ATTRTABLE -
            FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR - TAPENUM - TAPECODE {
                if {$structure ne ""} {
                    fail "$path: unexpected $name record inside a structure at byte $at"
                }
            }
            UNITS {
                lassign $value user meters
                if {[llength $value] != 2 || !($meters > 0.0)} {
                    fail "$path: garbled UNITS record at byte $at"
                }
                set units [expr {$meters * 1e6}]
            }
            BGNSTR {
                if {$structure ne ""} {
                    fail "$path: structure opened inside another at byte $at"
                }
                set structure "\x00"
            }
            STRNAME {
                if {$structure ne "\x00"} {
                    fail "$path: unexpected STRNAME at byte $at"
                }
                if {[info exists references($value)]} {
                    fail "$path: cell $value is defined twice"
                }
                set structure $value
                set references($value) {}
            }
            STRCLASS {}
            ENDSTR {
                if {$structure eq "" || $structure eq "\x00"} {
                    fail "$path: unexpected ENDSTR at byte $at"
                }
                set structure ""
            }
            ENDLIB {
                if {$structure ne ""} {
                    fail "$path: ENDLIB inside a structure at byte $at"
                }
                set ended 1
            }
            default {
                if {$name in $element_kinds && $structure ne "" && $structure ne "\x00"} {
                    set element [dict create kind $name at $at]
                } else {
                    fail "$path: unexpected $name record at byte $at"
                }
            }
        }
    }
    if {!$ended} {
        fail "$path: truncated, the stream ends before ENDLIB"
    }
    if {![info exists units]} {
        fail "$path: no UNITS record"
    }
}

# ELEMENTS

proc finish_element {path cell element} {
    global checked drawn references
    set kind [dict get $element kind]
    set where "$path: $kind at byte [dict get $element at] in cell $cell"
    if {$kind in {TEXT NODE BOX}} {
        return
    }
    if {![dict exists $element XY]} {
        fail "$where has no XY"
    }
    set xy [dict get $element XY]
    if {[llength $xy] % 2} {
        fail "$where has an odd XY count"
    }

    if {$kind in {SREF AREF}} {
        if {![dict exists $element SNAME]} {
            fail "$where has no SNAME"
        }
        set reference [dict create cell [dict get $element SNAME] xy $xy \
            strans 0 mag 1.0 angle 0.0 columns 1 rows 1 at $where]
        foreach {field key} {STRANS strans MAG mag ANGLE angle} {
            if {[dict exists $element $field]} {
                dict set reference $key [lindex [dict get $element $field] 0]
            }
        }
        if {$kind eq "AREF"} {
            if {![dict exists $element COLROW] || [llength [dict get $element COLROW]] != 2 || [llength $xy] != 6} {
                fail "$where needs COLROW and three XY points"
            }
            lassign [dict get $element COLROW] columns rows
            if {$columns < 1 || $rows < 1} {
                fail "$where has an empty COLROW"
            }
            dict set reference columns $columns
            dict set reference rows $rows
        } elseif {[llength $xy] != 2} {
            fail "$where needs exactly one XY point"
        }
        lappend references($cell) $reference
        return
    }

    foreach field {LAYER DATATYPE} {
        if {![dict exists $element $field]} {
            fail "$where has no $field"
        }
    }
    set key [dict get $element LAYER]/[dict get $element DATATYPE]
    if {![info exists checked($key)]} {
        return
    }
    lappend drawn($cell) $key [list $element "$where on $checked($key) ($key)"]
}

# Rectangles of a boundary or path, once its cell is used
proc element_rectangles {element where} {
    set xy [dict get $element XY]
    if {[dict get $element kind] eq "BOUNDARY"} {
        return [polygon_rectangles $xy $where]
    }
    return [path_rectangles $element $xy $where]
}

# Manhattan polygon to rectangles by the non-zero winding rule, one
# rectangle a vertical slab and interval.
proc polygon_rectangles {xy where} {
    set points {}
    foreach {x y} $xy {
        lappend points [expr {double($x)}] [expr {double($y)}]
    }
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        fail "$where has fewer than three points"
    }

    set edges {}
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            fail "$where is not Manhattan"
        }
        if {$y0 == $y1 && $x0 != $x1} {
            lappend edges [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y0 [expr {$x1 > $x0 ? 1 : -1}]]
            lappend xs $x0 $x1
        }
    }
    set edges [lsort -real -index 2 $edges]
    set xs [lsort -real -unique $xs]

    set rectangles {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set winding 0
        foreach edge $edges {
            lassign $edge low high y direction
            if {$low > $left || $high < $right} {
                continue
            }
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set bottom $y
            } elseif {$before != 0 && $winding == 0 && $y > $bottom} {
                lappend rectangles [list $left $bottom $right $y]
            }
        }
    }
    return $rectangles
}

# Manhattan path to one rectangle a segment. Inner joints are extended by
# half the width, which gives the square outer corner of a mitred bend.
proc path_rectangles {element xy where} {
    set type 0
    if {[dict exists $element PATHTYPE]} {
        set type [lindex [dict get $element PATHTYPE] 0]
    }
    set width 0
    if {[dict exists $element WIDTH]} {
        set width [expr {abs([lindex [dict get $element WIDTH] 0])}]
    }
    set half [expr {$width / 2.0}]
    switch -- $type {
        0 { set start 0.0; set end 0.0 }
        2 { set start $half; set end $half }
        4 {
            set start 0.0
            set end 0.0
            if {[dict exists $element BGNEXTN]} { set start [expr {double([dict get $element BGNEXTN])}] }
            if {[dict exists $element ENDEXTN]} { set end [expr {double([dict get $element ENDEXTN])}] }
        }
        default { fail "$where has path type $type, which is not supported" }
    }
    if {$width == 0} {
        return {}
    }

    set last [expr {[llength $xy] / 2 - 2}]
    set rectangles {}
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lrange $xy [expr {2 * $k}] [expr {2 * $k + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            fail "$where is not Manhattan"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        set before [expr {$k == 0 ? $start : $half}]
        set after [expr {$k == $last ? $end : $half}]
        if {$y0 == $y1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set a [expr {$x0 - $sign * $before}]
            set b [expr {$x1 + $sign * $after}]
            lappend rectangles [list [expr {double(min($a, $b))}] [expr {$y0 - $half}] \
                [expr {double(max($a, $b))}] [expr {$y0 + $half}]]
        } else {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set a [expr {$y0 - $sign * $before}]
            set b [expr {$y1 + $sign * $after}]
            lappend rectangles [list [expr {$x0 - $half}] [expr {double(min($a, $b))}] \
                [expr {$x0 + $half}] [expr {double(max($a, $b))}]]
        }
    }
    return $rectangles
}

# HIERARCHY

proc top_cell {requested} {
    global references
    if {$requested ne ""} {
        if {![info exists references($requested)]} {
            fail "unknown top cell $requested"
        }
        return $requested
    }
    set placed {}
    foreach name [array names references] {
        foreach reference $references($name) {
            dict set placed [dict get $reference cell] 1
        }
    }
    set tops {}
    foreach name [lsort [array names references]] {
        if {![dict exists $placed $name]} {
            lappend tops $name
        }
    }
    if {![array size references]} {
        fail "the stream holds no cell"
    }
    if {[llength $tops] == 0} {
        fail "no top cell, every cell is placed by another"
    }
    if {[llength $tops] > 1} {
        fail "ambiguous top cell, name one of: $tops"
    }
    return [lindex $tops 0]
}

# Orientation matrix {a b c d} (x' = a x + b y, y' = c x + d y) of a
# placement. Reflection about x comes before the rotation.
proc orientation {reference} {
    set where [dict get $reference at]
    set strans [dict get $reference strans]
    if {$strans & 0x0006} {
        fail "$where uses an absolute magnification or angle"
    }
    if {abs([dict get $reference mag] - 1.0) > 1e-9} {
        fail "$where has magnification [dict get $reference mag]"
    }
    set angle [dict get $reference angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        fail "$where has angle $angle, only multiples of 90 are supported"
    }
    set rotation [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} [expr {$quarter % 4}]]
    if {$strans & 0x8000} {
        lassign $rotation a b c d
        set rotation [list $a [expr {-$b}] $c [expr {-$d}]]
    }
    return $rotation
}

proc placements {reference} {
    set xy [dict get $reference xy]
    lassign $xy x y
    if {[llength $xy] == 2} {
        return [list [list $x $y]]
    }
    set columns [dict get $reference columns]
    set rows [dict get $reference rows]
    lassign [lrange $xy 2 5] cx cy rx ry
    set offsets {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend offsets [list \
                [expr {$x + double($column * ($cx - $x)) / $columns + double($row * ($rx - $x)) / $rows}] \
                [expr {$y + double($column * ($cy - $y)) / $columns + double($row * ($ry - $y)) / $rows}]]
        }
    }
    return $offsets
}

proc transform {rectangles matrix dx dy} {
    lassign $matrix a b c d
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0 + $dx}]
        set v0 [expr {$c * $x0 + $d * $y0 + $dy}]
        set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
        lappend result [list [expr {double(min($u0, $u1))}] [expr {double(min($v0, $v1))}] \
            [expr {double(max($u0, $u1))}] [expr {double(max($v0, $v1))}]]
    }
    return $result
}

# Checked layers of a cell with everything below it, in the cell's own
# coordinates, memoised per cell.
proc flatten {cell {trail {}}} {
    global references drawn flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell in $trail} {
        fail "cell $cell places itself through [join $trail { > }]"
    }
    lappend trail $cell
    if {[info exists drawn($cell)]} {
        foreach {key shape} $drawn($cell) {
            lappend layers($key) {*}[element_rectangles {*}$shape]
        }
    }
    foreach reference $references($cell) {
        set child [dict get $reference cell]
        if {![info exists references($child)]} {
            fail "cell $cell places undefined cell $child"
        }
        set inner [flatten $child $trail]
        if {![dict size $inner]} {
            continue
        }
        set matrix [orientation $reference]
        foreach offset [placements $reference] {
            lassign $offset dx dy
            dict for {key rectangles} $inner {
                lappend layers($key) {*}[transform $rectangles $matrix $dx $dy]
            }
        }
    }
    set flat($cell) {}
    foreach key [lsort [array names layers]] {
        dict set flat($cell) $key $layers($key)
    }
    return $flat($cell)
}

# REGIONS
# A region is a list of slabs {low high intervals}, sorted along the slab
# axis, each with a sorted flat list of disjoint intervals across it.
# Touching intervals and equal neighbouring slabs are merged.

proc add_slab {name low high intervals} {
    upvar 1 $name region
    if {![llength $intervals] || $high <= $low} {
        return
    }
    if {[llength $region]} {
        lassign [lindex $region end] previous_low previous_high previous
        if {$previous_high == $low && $previous eq $intervals} {
            lset region end 1 $high
            return
        }
    }
    lappend region [list $low $high $intervals]
}

proc merge_intervals {flat} {
    set merged {}
    set low {}
    foreach {y0 y1} [lsort -real -stride 2 -index 0 $flat] {
        if {$low eq ""} {
            set low $y0
            set high $y1
        } elseif {$y0 <= $high} {
            if {$y1 > $high} { set high $y1 }
        } else {
            lappend merged $low $high
            set low $y0
            set high $y1
        }
    }
    if {$low ne ""} {
        lappend merged $low $high
    }
    return $merged
}

proc region {rectangles} {
    set region {}
    set kept {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        if {$x1 > $x0 && $y1 > $y0} {
            lappend kept $rectangle
        }
    }
    set rectangles $kept
    if {![llength $rectangles]} {
        return $region
    }
    set starts [lsort -real -index 0 $rectangles]
    set ends [lsort -real -index 2 $rectangles]
    set xs {}
    foreach rectangle $rectangles {
        lappend xs [lindex $rectangle 0] [lindex $rectangle 2]
    }
    set xs [lsort -real -unique $xs]
    set count [llength $rectangles]
    set next_start 0
    set next_end 0
    set active [dict create]
    foreach x [lrange $xs 0 end-1] following [lrange $xs 1 end] {
        while {$next_end < $count && [lindex $ends $next_end 2] <= $x} {
            set rectangle [lindex $ends $next_end]
            dict incr active "[lindex $rectangle 1] [lindex $rectangle 3]" -1
            incr next_end
        }
        while {$next_start < $count && [lindex $starts $next_start 0] <= $x} {
            set rectangle [lindex $starts $next_start]
            dict incr active "[lindex $rectangle 1] [lindex $rectangle 3]"
            incr next_start
        }
        set flat {}
        dict for {span uses} $active {
            if {$uses > 0} {
                lappend flat {*}$span
            } else {
                dict unset active $span
            }
        }
        add_slab region $x $following [merge_intervals $flat]
    }
    return $region
}

proc rectangles {region} {
    set result {}
    foreach slab $region {
        lassign $slab low high intervals
        foreach {y0 y1} $intervals {
            lappend result [list $low $y0 $high $y1]
        }
    }
    return $result
}

proc transpose {region} {
    set swapped {}
    foreach rectangle [rectangles $region] {
        lassign $rectangle x0 y0 x1 y1
        lappend swapped [list $y0 $x0 $y1 $x1]
    }
    return [region $swapped]
}

# Elementary slabs {low high intervals_a intervals_b} over both regions
proc overlay {a b} {
    set cuts {}
    foreach slab [concat $a $b] {
        lappend cuts [lindex $slab 0] [lindex $slab 1]
    }
    set cuts [lsort -real -unique $cuts]
    set result {}
    set i 0
    set j 0
    set na [llength $a]
    set nb [llength $b]
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        while {$i < $na && [lindex $a $i 1] <= $low} { incr i }
        while {$j < $nb && [lindex $b $j 1] <= $low} { incr j }
        set ia {}
        set ib {}
        if {$i < $na && [lindex $a $i 0] <= $low} { set ia [lindex $a $i 2] }
        if {$j < $nb && [lindex $b $j 0] <= $low} { set ib [lindex $b $j 2] }
        if {[llength $ia] || [llength $ib]} {
            lappend result [list $low $high $ia $ib]
        }
    }
    return $result
}

proc span_or {a b} {
    return [merge_intervals [concat $a $b]]
}

proc span_and {a b} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        set low [expr {max([lindex $a $i], [lindex $b $j])}]
        set high [expr {min([lindex $a $i+1], [lindex $b $j+1])}]
        if {$high > $low} {
            lappend result $low $high
        }
        if {[lindex $a $i+1] < [lindex $b $j+1]} { incr i 2 } else { incr j 2 }
    }
    return $result
}

proc span_not {a b} {
    set result {}
    set j 0
    foreach {low high} $a {
        while {$j < [llength $b] && [lindex $b $j+1] <= $low} { incr j 2 }
        set k $j
        while {$k < [llength $b] && [lindex $b $k] < $high} {
            if {[lindex $b $k] > $low} {
                lappend result $low [lindex $b $k]
            }
            set low [expr {max($low, [lindex $b $k+1])}]
            incr k 2
        }
        if {$high > $low} {
            lappend result $low $high
        }
    }
    return $result
}

proc combine {a operation b} {
    set region {}
    foreach piece [overlay $a $b] {
        lassign $piece low high ia ib
        add_slab region $low $high [span_$operation $ia $ib]
    }
    return $region
}

# Erosion (negative size) or dilation across the slabs only
proc resize {region size} {
    set result {}
    foreach slab $region {
        lassign $slab low high intervals
        set moved {}
        foreach {y0 y1} $intervals {
            set y0 [expr {$y0 - $size}]
            set y1 [expr {$y1 + $size}]
            if {$y1 > $y0} {
                lappend moved $y0 $y1
            }
        }
        add_slab result $low $high [merge_intervals $moved]
    }
    return $result
}

# Parts of a region that a square of side 2 * half fits in, in both
# directions. A line of width exactly 2 * half erodes to nothing, so only
# strictly wider parts remain.
proc wide_part {region half} {
    set eroded [resize [transpose [resize $region [expr {-$half}]]] [expr {-$half}]]
    return [resize [transpose [resize $eroded $half]] $half]
}

# LATCH-UP

# Largest distance from a point of the rectangle to the nearest tie, by
# branch and bound. The distance to one rectangle is convex, so its maximum
# over a cell lies at a corner, and the minimum over the ties of those corner
# maxima bounds the cell from above. Corner values bound it from below. A
# cell is split until the two agree within the tolerance, first at tie edges
# and at midlines between facing tie edges, because the distance can be
# level along such a midline. Cells that cannot exceed the floor are dropped.
proc farthest {rectangle ties floor tolerance} {
    set best 0.0
    set level [list [concat $rectangle [list $ties]]]
    while {[llength $level]} {
        set next {}
        foreach cell $level {
            lassign $cell x0 y0 x1 y1 candidates

            # bounds
            set upper Inf
            set bounds {}
            foreach tie $candidates {
                lassign $tie tx0 ty0 tx1 ty1
                set far [expr {hypot(max($tx0 - $x0, $x1 - $tx1, 0.0), max($ty0 - $y0, $y1 - $ty1, 0.0))}]
                set near [expr {hypot(max($tx0 - $x1, $x0 - $tx1, 0.0), max($ty0 - $y1, $y0 - $ty1, 0.0))}]
                if {$far < $upper} { set upper $far }
                lappend bounds $near
            }
            set kept {}
            foreach tie $candidates near $bounds {
                if {$near <= $upper} {
                    lappend kept $tie
                }
            }
            foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
                set nearest Inf
                foreach tie $kept {
                    lassign $tie tx0 ty0 tx1 ty1
                    set distance [expr {hypot(max($tx0 - $x, $x - $tx1, 0.0), max($ty0 - $y, $y - $ty1, 0.0))}]
                    if {$distance < $nearest} { set nearest $distance }
                }
                if {$nearest > $best} { set best $nearest }
            }
            if {$upper <= max($best, $floor) + $tolerance} {
                continue
            }

            # split
            set xcuts {}
            set ycuts {}
            foreach tie $kept {
                lassign $tie tx0 ty0 tx1 ty1
                lappend xcuts $tx0 $tx1
                lappend ycuts $ty0 $ty1
                foreach other $kept {
                    lassign $other ox0 oy0 ox1 oy1
                    if {$tx1 < $ox0} { lappend xcuts [expr {($tx1 + $ox0) / 2.0}] }
                    if {$ty1 < $oy0} { lappend ycuts [expr {($ty1 + $oy0) / 2.0}] }
                }
            }
            set cut {}
            set score Inf
            foreach axis {x y} low [list $x0 $y0] high [list $x1 $y1] values [list $xcuts $ycuts] {
                set middle [expr {($low + $high) / 2.0}]
                foreach value $values {
                    if {$value > $low && $value < $high && abs($value - $middle) / ($high - $low) < $score} {
                        set score [expr {abs($value - $middle) / ($high - $low)}]
                        set cut [list $axis $value]
                    }
                }
            }
            if {![llength $cut]} {
                if {max($x1 - $x0, $y1 - $y0) < $tolerance} {
                    continue
                }
                if {$x1 - $x0 >= $y1 - $y0} {
                    set cut [list x [expr {($x0 + $x1) / 2.0}]]
                } else {
                    set cut [list y [expr {($y0 + $y1) / 2.0}]]
                }
            }
            lassign $cut axis value
            if {$axis eq "x"} {
                lappend next [list $x0 $y0 $value $y1 $kept] [list $value $y0 $x1 $y1 $kept]
            } else {
                lappend next [list $x0 $y0 $x1 $value $kept] [list $x0 $value $x1 $y1 $kept]
            }
        }
        set level $next
    }
    return $best
}

# Worst distance and the number of connected N+ areas beyond the limit
proc latch_up {nplus ties limit tolerance bucket} {
    # pieces and their connection across slab boundaries
    set pieces {}
    set parent {}
    set previous {}
    set previous_high {}
    foreach slab $nplus {
        lassign $slab low high intervals
        set current {}
        foreach {y0 y1} $intervals {
            set index [llength $pieces]
            lappend pieces [list $low $y0 $high $y1]
            lappend parent $index
            lappend current $index $y0 $y1
        }
        if {$previous_high == $low} {
            foreach {a a0 a1} $previous {
                foreach {b b0 b1} $current {
                    if {min($a1, $b1) > max($a0, $b0)} {
                        lset parent [find_root $parent $b] [find_root $parent $a]
                    }
                }
            }
        }
        set previous $current
        set previous_high $high
    }

    set tie_rectangles [rectangles $ties]
    if {![llength $tie_rectangles]} {
        set roots {}
        foreach index [lsearch -all $pieces *] {
            dict set roots [find_root $parent $index] 1
        }
        return [list Inf [dict size $roots]]
    }

    # At most 64 buckets a side, whatever the extent
    set low_x Inf
    set low_y Inf
    set high_x -Inf
    set high_y -Inf
    foreach tie $tie_rectangles {
        lassign $tie x0 y0 x1 y1
        set low_x [expr {min($low_x, $x0)}]
        set low_y [expr {min($low_y, $y0)}]
        set high_x [expr {max($high_x, $x1)}]
        set high_y [expr {max($high_y, $y1)}]
    }
    set bucket [expr {max($bucket, ($high_x - $low_x) / 64.0, ($high_y - $low_y) / 64.0)}]
    set buckets [bucket_ties $tie_rectangles $bucket]
    set extent [list [expr {int(floor($low_x / $bucket))}] [expr {int(floor($low_y / $bucket))}] \
        [expr {int(floor($high_x / $bucket))}] [expr {int(floor($high_y / $bucket))}]]

    # A coarse pass first gives a floor that prunes most of the fine pass.
    set worst 0.0
    set nearby {}
    foreach piece $pieces {
        set candidates [nearby_ties $buckets $bucket $extent $piece]
        lappend nearby $candidates
        set distance [farthest $piece $candidates [expr {min($worst, $limit)}] [expr {1000.0 * $tolerance}]]
        if {$distance > $worst} { set worst $distance }
    }
    set failing {}
    set index 0
    foreach piece $pieces candidates $nearby {
        set distance [farthest $piece $candidates [expr {min($worst, $limit)}] $tolerance]
        if {$distance > $worst} { set worst $distance }
        if {$distance > $limit} {
            dict set failing [find_root $parent $index] 1
        }
        incr index
    }
    return [list $worst [dict size $failing]]
}

# Ties filed in square buckets of the given side, by every bucket they touch
proc bucket_ties {ties side} {
    set buckets [dict create]
    foreach tie $ties {
        lassign $tie x0 y0 x1 y1
        for {set i [expr {int(floor($x0 / $side))}]} {$i <= int(floor($x1 / $side))} {incr i} {
            for {set j [expr {int(floor($y0 / $side))}]} {$j <= int(floor($y1 / $side))} {incr j} {
                dict lappend buckets "$i $j" $tie
            }
        }
    }
    return $buckets
}

# Every tie that can be the nearest one to some point of the rectangle.
# The nearest few rings of buckets give a tie whose farthest corner distance
# bounds the reach, or all ties are scanned when those rings are empty.
proc nearby_ties {buckets side extent rectangle} {
    lassign $rectangle x0 y0 x1 y1
    lassign $extent first_i first_j last_i last_j
    set i0 [expr {int(floor($x0 / $side))}]
    set i1 [expr {int(floor($x1 / $side))}]
    set j0 [expr {int(floor($y0 / $side))}]
    set j1 [expr {int(floor($y1 / $side))}]
    set upper Inf
    for {set i [expr {max($i0 - 2, $first_i)}]} {$i <= min($i1 + 2, $last_i)} {incr i} {
        for {set j [expr {max($j0 - 2, $first_j)}]} {$j <= min($j1 + 2, $last_j)} {incr j} {
            if {[dict exists $buckets "$i $j"]} {
                foreach tie [dict get $buckets "$i $j"] {
                    lassign $tie tx0 ty0 tx1 ty1
                    set far [expr {hypot(max($tx0 - $x0, $x1 - $tx1, 0.0), max($ty0 - $y0, $y1 - $ty1, 0.0))}]
                    if {$far < $upper} { set upper $far }
                }
            }
        }
    }
    if {$upper == Inf} {
        dict for {key ties} $buckets {
            foreach tie $ties {
                lassign $tie tx0 ty0 tx1 ty1
                set far [expr {hypot(max($tx0 - $x0, $x1 - $tx1, 0.0), max($ty0 - $y0, $y1 - $ty1, 0.0))}]
                if {$far < $upper} { set upper $far }
            }
        }
    }

    set reach [expr {int(ceil($upper / $side))}]
    set found [dict create]
    dict for {key ties} $buckets {
        lassign $key i j
        if {$i < $i0 - $reach || $i > $i1 + $reach || $j < $j0 - $reach || $j > $j1 + $reach} {
            continue
        }
        foreach tie $ties {
            lassign $tie tx0 ty0 tx1 ty1
            if {hypot(max($tx0 - $x1, $x0 - $tx1, 0.0), max($ty0 - $y1, $y0 - $ty1, 0.0)) <= $upper} {
                dict set found $tie 1
            }
        }
    }
    return [dict keys $found]
}

proc find_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# WIDE SPACING
# A space is open ground between two facing metal edges of one shape or of
# two. A rule applies where the metal on at least one side is wide and the
# gap keeps its width over more than the run, measured along the wide edge.
# Both sides may be wide, which the kit's own rule deck does not flag.

# Gaps are taken across the slabs, and a run grows while the same gap with
# the same wide side continues into the next slab.
proc facing_runs {metal wide} {
    set open [dict create]
    set runs {}
    foreach piece [overlay $metal $wide] {
        lassign $piece low high intervals wide_intervals
        if {[llength $intervals] < 4 || ![llength $wide_intervals]} {
            continue
        }
        set starts [dict create]
        set ends [dict create]
        foreach {w0 w1} $wide_intervals {
            dict set starts $w0 1
            dict set ends $w1 1
        }
        foreach {a b} [lrange $intervals 1 end-1] {
            foreach side {below above} wide_edge [list [dict exists $ends $a] [dict exists $starts $b]] {
                if {!$wide_edge} {
                    continue
                }
                set key [list $a $b $side]
                if {[dict exists $open $key]} {
                    lassign [dict get $open $key] start end
                    if {$end == $low} {
                        dict set open $key [list $start $high]
                        continue
                    }
                    lappend runs [list $a $b $start $end]
                }
                dict set open $key [list $low $high]
            }
        }
    }
    dict for {key span} $open {
        lappend runs [list {*}[lrange $key 0 1] {*}$span]
    }
    return $runs
}

# Smallest space where the rule applies and the number of places below the
# limit, with both orientations of the gap
proc wide_spacing {metal source half run limit} {
    set wide [wide_part $source $half]
    if {![llength $wide]} {
        return {none 0}
    }
    set smallest Inf
    set places 0
    foreach pair [list [list $metal $wide] [list [transpose $metal] [transpose $wide]]] {
        set close {}
        foreach found [facing_runs {*}$pair] {
            lassign $found a b start end
            if {$end - $start <= $run} {
                continue
            }
            set space [expr {$b - $a}]
            if {$space < $smallest} { set smallest $space }
            if {$space < $limit} {
                lappend close [list $a $b $start $end]
            }
        }

        # A gap with a wide line on both sides is one place.
        set last {}
        foreach found [lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 $close]]] {
            lassign $found a b start end
            if {[llength $last] && [lindex $last 0] == $a && [lindex $last 1] == $b && $start <= [lindex $last 3]} {
                lset last 3 [expr {max($end, [lindex $last 3])}]
                continue
            }
            incr places
            set last $found
        }
    }
    if {$smallest == Inf} {
        return {none 0}
    }
    return [list $smallest $places]
}

# UNITS AND OUTPUT

# Size in database units, snapped to the grid when within rounding of it
proc database {microns} {
    global units
    set value [expr {$microns / $units}]
    if {abs($value - round($value)) < 1e-6} {
        set value [expr {double(round($value))}]
    }
    return $value
}

proc layer_region {name} {
    global layers layer_numbers
    set key $layer_numbers($name)
    if {[dict exists $layers $key]} {
        return [region [dict get $layers $key]]
    }
    return {}
}

proc figure {value} {
    global units
    if {$value eq "none"} {
        return none
    }
    if {$value == Inf} {
        return inf
    }
    return [format %.3f [expr {$value * $units}]]
}

# MAIN

proc main {arguments} {
    global layer_table lu_b_limit spacing_rules layers
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh kit_rules.tcl FILE.gds ?TOPCELL?"
    }
    lassign $arguments path requested
    read_stream $path
    set top [top_cell $requested]
    set layers [flatten $top]

    foreach {name key title} $layer_table {
        set $name [layer_region $name]
    }
    if {![llength $activ]} {
        fail "no Activ in cell $top, so LU.b cannot be judged"
    }

    # Derived layers of the SG13G2 Layout Rules, section 4.2. Only the part
    # of PWell over Activ is needed: Activ outside NWell and PWell:block, plus
    # Activ under PWell:drawing. "Inside PWell" is taken as the overlap with
    # PWell, as the kit's own rule deck does.
    set pwell_activ [combine [combine $activ not [combine $nwell or $pwell_block]] or [combine $activ and $pwell]]
    set nplus [combine [combine $pwell_activ not [combine $psd or $nsd_block]] or [combine $pwell_activ and $nsd]]
    set ties [combine $pwell_activ and $psd]

    set violations 0
    if {![llength $nplus]} {
        set lu_b none
    } else {
        set tolerance [database 0.0002]
        set bucket [database 5.0]
        lassign [latch_up $nplus $ties [database $lu_b_limit] $tolerance $bucket] lu_b places
        incr violations $places
    }
    set lines [list "kit_rules.lu_b_um = [figure $lu_b]"]

    # TopMetal2 lines inside IND are not taken as wide (TM2.bR, note 1).
    foreach {figure_name layer width run space} $spacing_rules {
        set metal [set $layer]
        set source $metal
        if {$layer eq "topmetal2"} {
            set source [combine $metal not $ind]
        }
        lassign [wide_spacing $metal $source [database [expr {$width / 2.0}]] [database $run] [database $space]] \
            smallest places
        incr violations $places
        lappend lines "kit_rules.${figure_name}_um = [figure $smallest]"
    }

    lappend lines "kit_rules.violations = $violations"
    puts [join $lines \n]
    return $violations
}

# Nothing is printed before every figure is known, so a run that stops
# early can never look like a pass.
if {[catch {main $argv} violations]} {
    fail "internal error: $violations"
}
exit [expr {$violations > 0}]
