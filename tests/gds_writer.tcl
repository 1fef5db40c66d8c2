namespace eval gds {}

# Excess-64 base-16 real
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set fraction [expr {abs(double($value))}]
    set exponent 64
    while {$fraction >= 1.0} {
        set fraction [expr {$fraction / 16.0}]
        incr exponent
    }
    while {$fraction < 0.0625} {
        set fraction [expr {$fraction * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($fraction * 72057594037927936.0)}]
    if {$mantissa >= 72057594037927936} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

proc gds::record {type kind {payload ""}} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $kind]$payload
}

proc gds::text_record {type value} {
    if {[string length $value] % 2} {
        append value \x00
    }
    return [record $type 6 $value]
}

proc gds::points {values} {
    return [record 16 3 [binary format I* $values]]
}

proc gds::reference_options {words} {
    set strans 0
    set extra ""
    set options [dict create]
    for {set i 0} {$i < [llength $words]} {incr i} {
        switch -- [lindex $words $i] {
            mirror { set strans 0x8000 }
            angle { dict set options angle [lindex $words [incr i]] }
            mag { dict set options mag [lindex $words [incr i]] }
            default { error "unknown placement option [lindex $words $i]" }
        }
    }
    if {$strans || [dict size $options]} {
        append extra [record 26 1 [binary format Su $strans]]
        if {[dict exists $options mag]} {
            append extra [record 27 5 [real8 [dict get $options mag]]]
        }
        if {[dict exists $options angle]} {
            append extra [record 28 5 [real8 [dict get $options angle]]]
        }
    }
    return $extra
}

# Database units of lengths in um
proc gds::grid {unit args} {
    return [lmap value $args {expr {round($value / $unit)}}]
}

# GDSII stream from a text layout description, one element a line, with
# lengths in um:
#   units UM_PER_DATABASE_UNIT             (default 0.001)
#   cell NAME
#   LAYER DATATYPE X1 Y1 X2 Y2             (a rectangle)
#   polygon LAYER DATATYPE X Y X Y ...
#   path LAYER DATATYPE WIDTH X Y X Y ...
#   text LAYER DATATYPE X Y STRING
#   sref CELL X Y ?angle A? ?mirror? ?mag M?
#   aref CELL COLUMNS ROWS X Y COLUMN_PITCH ROW_PITCH ?angle A? ?mirror? ?mag M?
proc gds::stream {description} {
    set unit 0.001
    set body ""
    set open 0
    foreach line [split $description \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            units {
                set unit [lindex $words 1]
            }
            cell {
                if {$open} {
                    append body [record 7 0]
                }
                append body [record 5 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
                append body [text_record 6 [lindex $words 1]]
                set open 1
            }
            polygon {
                lassign $words - layer datatype
                set xy [grid $unit {*}[lrange $words 3 end]]
                lappend xy {*}[lrange $xy 0 1]
                append body [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] [points $xy] [record 17 0]
            }
            path {
                lassign $words - layer datatype width
                set xy [grid $unit {*}[lrange $words 4 end]]
                append body [record 9 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] \
                    [record 15 3 [binary format I [grid $unit $width]]] [points $xy] [record 17 0]
            }
            text {
                lassign $words - layer datatype x y string
                append body [record 12 0] [record 13 2 [binary format S $layer]] \
                    [record 22 2 [binary format S $datatype]] \
                    [points [grid $unit $x $y]] [text_record 25 $string] [record 17 0]
            }
            sref {
                lassign $words - name x y
                append body [record 10 0] [text_record 18 $name] [reference_options [lrange $words 4 end]] \
                    [points [grid $unit $x $y]] [record 17 0]
            }
            aref {
                lassign $words - name columns rows x y column_pitch row_pitch
                lassign [grid $unit $x $y $column_pitch $row_pitch] x0 y0 dx dy
                set xy [list $x0 $y0 [expr {$x0 + $columns * $dx}] $y0 $x0 [expr {$y0 + $rows * $dy}]]
                append body [record 11 0] [text_record 18 $name] [reference_options [lrange $words 8 end]] \
                    [record 19 2 [binary format SS $columns $rows]] [points $xy] [record 17 0]
            }
            default {
                if {[llength $words] != 6} {
                    error "cannot read layout line: $line"
                }
                lassign $words layer datatype x1 y1 x2 y2
                lassign [grid $unit $x1 $y1 $x2 $y2] x1 y1 x2 y2
                append body [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] \
                    [points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [record 17 0]
            }
        }
    }
    if {$open} {
        append body [record 7 0]
    }
    set head [record 0 2 [binary format S 600]]
    append head [record 1 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
    append head [text_record 2 CAMBRA_TEST]
    append head [record 3 5 [real8 $unit][real8 [expr {$unit * 1e-6}]]]
    return $head$body[record 4 0]
}

proc gds::write {description_path gds_path} {
    set channel [open $description_path r]
    set description [read $channel]
    close $channel
    set channel [open $gds_path wb]
    puts -nonewline $channel [stream $description]
    close $channel
    return $gds_path
}
