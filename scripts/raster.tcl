namespace eval raster {
    variable width 0
    variable height 0
    variable pixels {}
    variable frame {}
    variable window {}
}

# GLYPHS
# 5 by 7 above the baseline, two more rows for descenders
set raster::glyphs {
    " " {..... ..... ..... ..... ..... ..... .....}
    "0" {.###. #...# #..## #.#.# ##..# #...# .###.}
    "1" {..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.}
    "2" {.###. #...# ....# ...#. ..#.. .#... #####}
    "3" {####. ....# ....# .###. ....# ....# ####.}
    "4" {...#. ..##. .#.#. #..#. ##### ...#. ...#.}
    "5" {##### #.... ####. ....# ....# #...# .###.}
    "6" {..##. .#... #.... ####. #...# #...# .###.}
    "7" {##### ....# ...#. ..#.. .#... .#... .#...}
    "8" {.###. #...# #...# .###. #...# #...# .###.}
    "9" {.###. #...# #...# .#### ....# ...#. .##..}
    "A" {.###. #...# #...# ##### #...# #...# #...#}
    "B" {####. #...# #...# ####. #...# #...# ####.}
    "C" {.###. #...# #.... #.... #.... #...# .###.}
    "D" {###.. #..#. #...# #...# #...# #..#. ###..}
    "E" {##### #.... #.... ####. #.... #.... #####}
    "F" {##### #.... #.... ####. #.... #.... #....}
    "G" {.###. #...# #.... #.### #...# #...# .####}
    "H" {#...# #...# #...# ##### #...# #...# #...#}
    "I" {.###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
    "J" {..### ...#. ...#. ...#. ...#. #..#. .##..}
    "K" {#...# #..#. #.#.. ##... #.#.. #..#. #...#}
    "L" {#.... #.... #.... #.... #.... #.... #####}
    "M" {#...# ##.## #.#.# #.#.# #...# #...# #...#}
    "N" {#...# #...# ##..# #.#.# #..## #...# #...#}
    "O" {.###. #...# #...# #...# #...# #...# .###.}
    "P" {####. #...# #...# ####. #.... #.... #....}
    "Q" {.###. #...# #...# #...# #.#.# #..#. .##.#}
    "R" {####. #...# #...# ####. #.#.. #..#. #...#}
    "S" {.#### #.... #.... .###. ....# ....# ####.}
    "T" {##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
    "U" {#...# #...# #...# #...# #...# #...# .###.}
    "V" {#...# #...# #...# #...# #...# .#.#. ..#..}
    "W" {#...# #...# #...# #.#.# #.#.# #.#.# .#.#.}
    "X" {#...# #...# .#.#. ..#.. .#.#. #...# #...#}
    "Y" {#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..}
    "Z" {##### ....# ...#. ..#.. .#... #.... #####}
    "a" {..... ..... .###. ....# .#### #...# .####}
    "b" {#.... #.... #.##. ##..# #...# #...# ####.}
    "c" {..... ..... .###. #.... #.... #...# .###.}
    "d" {....# ....# .##.# #..## #...# #...# .####}
    "e" {..... ..... .###. #...# ##### #.... .###.}
    "f" {..##. .#..# .#... ###.. .#... .#... .#...}
    "g" {..... ..... .#### #...# #...# #...# .#### ....# .###.}
    "h" {#.... #.... #.##. ##..# #...# #...# #...#}
    "i" {..#.. ..... .##.. ..#.. ..#.. ..#.. .###.}
    "j" {...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..}
    "k" {#.... #.... #..#. #.#.. ##... #.#.. #..#.}
    "l" {.##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
    "m" {..... ..... ##.#. #.#.# #.#.# #.#.# #.#.#}
    "n" {..... ..... #.##. ##..# #...# #...# #...#}
    "o" {..... ..... .###. #...# #...# #...# .###.}
    "p" {..... ..... ####. #...# #...# #...# ####. #.... #....}
    "q" {..... ..... .#### #...# #...# #...# .#### ....# ....#}
    "r" {..... ..... #.##. ##..# #.... #.... #....}
    "s" {..... ..... .#### #.... .###. ....# ####.}
    "t" {.#... .#... ###.. .#... .#... .#..# ..##.}
    "u" {..... ..... #...# #...# #...# #..## .##.#}
    "v" {..... ..... #...# #...# #...# .#.#. ..#..}
    "w" {..... ..... #...# #...# #.#.# #.#.# .#.#.}
    "x" {..... ..... #...# .#.#. ..#.. .#.#. #...#}
    "y" {..... ..... #...# #...# #...# #...# .#### ....# .###.}
    "z" {..... ..... ##### ...#. ..#.. .#... #####}
    "." {..... ..... ..... ..... ..... .##.. .##..}
    "," {..... ..... ..... ..... ..... .##.. .##.. ..#.. .#...}
    "-" {..... ..... ..... ##### ..... ..... .....}
    "+" {..... ..#.. ..#.. ##### ..#.. ..#.. .....}
    "=" {..... ..... ##### ..... ##### ..... .....}
    "(" {...#. ..#.. .#... .#... .#... ..#.. ...#.}
    ")" {.#... ..#.. ...#. ...#. ...#. ..#.. .#...}
    "/" {..... ....# ...#. ..#.. .#... #.... .....}
    ":" {..... .##.. .##.. ..... .##.. .##.. .....}
    "%" {##... ##..# ...#. ..#.. .#... #..## ...##}
    "_" {..... ..... ..... ..... ..... ..... #####}
}

# CANVAS

proc raster::new {columns rows {colour 0xffffff}} {
    variable width $columns
    variable height $rows
    variable pixels [lrepeat [expr {$columns * $rows}] $colour]
    clip
}

# Drawing stays inside the window, by default the whole canvas
proc raster::clip {args} {
    variable width
    variable height
    variable window
    if {[llength $args] == 0} {
        set window [list 0 0 [expr {$width - 1}] [expr {$height - 1}]]
    } else {
        set window $args
    }
}

proc raster::dot {x y colour} {
    variable width
    variable height
    variable pixels
    variable window
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    lassign $window left top right bottom
    if {$x < $left || $y < $top || $x > $right || $y > $bottom} {
        return
    }
    lset pixels [expr {$y * $width + $x}] $colour
}

proc raster::fill {x0 y0 x1 y1 colour} {
    for {set y [expr {int(round(min($y0, $y1)))}]} {$y <= int(round(max($y0, $y1)))} {incr y} {
        for {set x [expr {int(round(min($x0, $x1)))}]} {$x <= int(round(max($x0, $x1)))} {incr x} {
            dot $x $y $colour
        }
    }
}

# Lines of any thickness in whole pixels. A dash is {on off} in pixels.
proc raster::line {x0 y0 x1 y1 colour {thickness 1} {dash {}}} {
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    set count [expr {max(1, int(ceil($length * 2)))}]
    set low [expr {-($thickness - 1) / 2}]
    set high [expr {$low + $thickness - 1}]
    for {set k 0} {$k <= $count} {incr k} {
        if {$dash ne ""} {
            lassign $dash on off
            set along [expr {fmod($length * $k / $count, $on + $off)}]
            if {$along >= $on} {
                continue
            }
        }
        set x [expr {$x0 + ($x1 - $x0) * $k / double($count)}]
        set y [expr {$y0 + ($y1 - $y0) * $k / double($count)}]
        for {set dy $low} {$dy <= $high} {incr dy} {
            for {set dx $low} {$dx <= $high} {incr dx} {
                dot [expr {$x + $dx}] [expr {$y + $dy}] $colour
            }
        }
    }
}

proc raster::box {x0 y0 x1 y1 colour {thickness 1}} {
    line $x0 $y0 $x1 $y0 $colour $thickness
    line $x1 $y0 $x1 $y1 $colour $thickness
    line $x1 $y1 $x0 $y1 $colour $thickness
    line $x0 $y1 $x0 $y0 $colour $thickness
}

# Arrow from its tail, with a head of two strokes
proc raster::arrow {x0 y0 x1 y1 colour {head 4}} {
    line $x0 $y0 $x1 $y1 $colour
    set angle [expr {atan2($y1 - $y0, $x1 - $x0)}]
    foreach turn {2.6 -2.6} {
        line $x1 $y1 [expr {$x1 + $head * cos($angle + $turn)}] \
            [expr {$y1 + $head * sin($angle + $turn)}] $colour
    }
}

# TEXT
# Anchor is the reference point's place on the text: w, c or e, at mid height.
# An upright text reads from bottom to top, for vertical axis labels.

proc raster::text_width {text {scale 1}} {
    return [expr {6 * $scale * [string length $text] - $scale}]
}

proc raster::text {x y text colour {scale 1} {anchor w} {upright 0}} {
    variable glyphs
    set span [text_width $text $scale]
    switch -- $anchor {
        w {set start 0}
        c {set start [expr {-$span / 2.0}]}
        e {set start [expr {-$span}]}
        default {error "raster: anchor must be w, c or e"}
    }
    set top [expr {-3.5 * $scale}]
    set index 0
    foreach char [split $text ""] {
        if {![dict exists $glyphs $char]} {
            error "raster: no glyph for \"$char\""
        }
        set row 0
        foreach bits [dict get $glyphs $char] {
            for {set column 0} {$column < 5} {incr column} {
                if {[string index $bits $column] ne "#"} {
                    continue
                }
                for {set sy 0} {$sy < $scale} {incr sy} {
                    for {set sx 0} {$sx < $scale} {incr sx} {
                        set along [expr {$start + 6 * $scale * $index + $scale * $column + $sx}]
                        set across [expr {$top + $scale * $row + $sy}]
                        if {$upright} {
                            dot [expr {$x + $across}] [expr {$y - $along}] $colour
                        } else {
                            dot [expr {$x + $along}] [expr {$y + $across}] $colour
                        }
                    }
                }
            }
            incr row
        }
        incr index
    }
}

# PLOT FRAME
# The frame maps data to pixels inside the box left, top, right, bottom.

proc raster::frame {left top right bottom xmin xmax ymin ymax {ylog 0}} {
    variable frame
    if {$ylog} {
        set ymin [expr {log10($ymin)}]
        set ymax [expr {log10($ymax)}]
    }
    set frame [dict create left $left top $top right $right bottom $bottom \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax ylog $ylog]
}

proc raster::px {x} {
    variable frame
    dict with frame {
        return [expr {$left + ($right - $left) * ($x - $xmin) / double($xmax - $xmin)}]
    }
}

proc raster::py {y} {
    variable frame
    dict with frame {
        if {$ylog} {
            set y [expr {log10($y)}]
        }
        return [expr {$bottom - ($bottom - $top) * ($y - $ymin) / double($ymax - $ymin)}]
    }
}

# Tick values at 1, 2 or 5 times a power of ten, about count of them
proc raster::ticks {low high {count 6}} {
    set raw [expr {($high - $low) / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set values {}
    for {set k [expr {int(ceil($low / $step - 1e-9))}]} {$k * $step <= $high + 1e-9 * $step} {incr k} {
        lappend values [expr {$k * $step}]
    }
    return [list $step $values]
}

proc raster::label {value step} {
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    return [format "%.${digits}f" $value]
}

# Tick marks as {value text major}
proc raster::marks {} {
    variable frame
    dict with frame {}
    set xmarks {}
    lassign [ticks $xmin $xmax] xstep values
    foreach value $values {
        lappend xmarks [list $value [label $value $xstep] 1]
    }
    set ymarks {}
    if {$ylog} {
        for {set decade [expr {int(floor($ymin))}]} {$decade <= int(ceil($ymax))} {incr decade} {
            for {set factor 1} {$factor < 10} {incr factor} {
                set value [expr {$factor * 10.0 ** $decade}]
                if {log10($value) >= $ymin - 1e-9 && log10($value) <= $ymax + 1e-9} {
                    lappend ymarks [list $value [format %g $value] [expr {$factor == 1}]]
                }
            }
        }
    } else {
        lassign [ticks $ymin $ymax] ystep values
        foreach value $values {
            lappend ymarks [list $value [label $value $ystep] 1]
        }
    }
    return [list $xmarks $ymarks]
}

# Grid lines go under the data, the axes over it.
proc raster::grid {{colour 0xe0e0e0}} {
    variable frame
    dict with frame {}
    lassign [marks] xmarks ymarks
    foreach mark $xmarks {
        set h [px [lindex $mark 0]]
        line $h $top $h $bottom $colour
    }
    foreach mark $ymarks {
        if {[lindex $mark 2]} {
            set v [py [lindex $mark 0]]
            line $left $v $right $v $colour
        }
    }
}

proc raster::axes {xlabel ylabel {colour 0x000000}} {
    variable frame
    dict with frame {}
    clip
    lassign [marks] xmarks ymarks
    foreach mark $xmarks {
        lassign $mark value text
        set h [px $value]
        line $h $bottom $h [expr {$bottom + 5}] $colour
        text $h [expr {$bottom + 14}] $text $colour 1 c
    }
    foreach mark $ymarks {
        lassign $mark value text major
        set v [py $value]
        if {$major} {
            line [expr {$left - 5}] $v $left $v $colour
            text [expr {$left - 8}] $v $text $colour 1 e
        } else {
            line [expr {$left - 2}] $v $left $v $colour
        }
    }
    box $left $top $right $bottom $colour
    text [expr {($left + $right) / 2.0}] [expr {$bottom + 34}] $xlabel $colour 1 c
    text [expr {$left - 48}] [expr {($top + $bottom) / 2.0}] $ylabel $colour 1 c 1
}

# OUTPUT

proc raster::write {path title generator} {
    variable width
    variable height
    variable pixels

    # Each pixel packs to four bytes, 0 R G B, and the leading zero is dropped.
    set packed [binary format I* $pixels]
    regsub -all {.(...)} $packed {\1} rgb
    set image [dict create width $width height $height pixels $rgb]
    return [png::write $path $image [dict create Title $title Comment $generator]]
}
