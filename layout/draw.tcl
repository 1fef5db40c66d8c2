proc um {value} {return "[format %.3f $value]um"}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A 0.16 um contact cut at its lower left corner, with its Metal1 pad
# stretched 0.05 um in x or y to meet M1.c1.
proc contact {type x y {pad x}} {
    paint_box $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    if {$pad eq "x"} {
        paint_box metal1 [expr {$x - 0.05}] $y [expr {$x + 0.21}] [expr {$y + 0.16}]
    } else {
        paint_box metal1 $x [expr {$y - 0.05}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    }
}

# A 0.20 um Via1 centred on (x, y), with Metal1 and Metal2 pads 0.05 um
# longer in x or y (V1.c1, M2.c1). The Metal1 pad (0.30 by 0.32 um, or 0.44
# by 0.21 um along x) meets M1.d on its own.
proc via1 {x y {pad y}} {
    set x1 [expr {$x - 0.10}]
    set y1 [expr {$y - 0.10}]
    paint_box m2c $x1 $y1 [expr {$x1 + 0.20}] [expr {$y1 + 0.20}]
    if {$pad eq "y"} {
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
        paint_box metal2 [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x1 + 0.205}] [expr {$y1 + 0.25}]
    } else {
        paint_box metal1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
        paint_box metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.005}] [expr {$x1 + 0.25}] [expr {$y1 + 0.205}]
    }
}

proc port_label {name layer x1 y1 x2 y2 {port yes}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port eq "yes"} {port make}
}

proc place {cell name x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $name
}
