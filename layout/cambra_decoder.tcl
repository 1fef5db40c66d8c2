# Run by Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/cambra_decoder.tcl, with CAMBRA_LAYOUT_DIR naming the output folder.

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir draw.tcl]
source [file join $root scripts decoder_sizes.tcl]
# Rows, cell pitch and the cell's read wordline devices, shared with the schematic generators
source [file join $root scripts gen_macro.tcl]

set out_dir [expr {[info exists env(CAMBRA_LAYOUT_DIR)] ? $env(CAMBRA_LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir
snap internal

# ROW FRAME (um)
# Every row and every logic slice below the array is drawn in a 5.10 um frame
# of its own: the wordline band or the VSS rail at the bottom, the NMOS strip,
# four Metal1 levels, the PMOS strip in the n-well and the VDD rail at the top.
# Odd rows are mirrored, so pairs share the VDD rail and the n-well as the
# column's pairs share theirs, and each wordline meets its column pin.
set pitch $cell_height
set band_bottom 0.11               ;# read wordline, as in the cell
set band_top 0.37
set wwl_bottom 2.26                ;# write wordline pin, as in the cell
set n_bottom 0.57
set n_max 0.80
set p_bottom 2.96
set p_max 1.80
set nwell_bottom 2.65
set rail_bottom 4.88
set level(1) 1.60
set level(2) 2.00
set level(3) 2.40
set level(4) 2.77                  ;# NAND PMOS output join, 0.16 um high
set track_pitch 0.41
set gate_long [string trimright $l u]

# Device columns: a contact, 0.14 um, a gate, 0.14 um. The gap is the
# dogbone's, so that no x position moves when a width drops below 0.30 um.
set gate_gap 0.14
# A gate whose poly contact sits in its own column keeps 0.30 um to the
# output strap beyond it: the contact's Metal1 endcap (M1.c1) and M1.b fit
# between the two.
set strap_gap 0.30

proc width {name} {
    global size
    return [string trimright $size($name) u]
}

# FRAME
# Drawing procedures work in frame coordinates; the frame maps them to the
# cell as x' = ox + sx * x, y' = oy + sy * y.
set frame {0 0 1 1}

proc in_frame {ox oy sx sy body} {
    global frame
    set saved $frame
    set frame [list $ox $oy $sx $sy]
    set code [catch {uplevel 1 $body} result]
    set frame $saved
    return -code $code $result
}

proc fx {x} {
    global frame
    return [expr {[lindex $frame 0] + [lindex $frame 2] * $x}]
}

proc fy {y} {
    global frame
    return [expr {[lindex $frame 1] + [lindex $frame 3] * $y}]
}

proc fbox {layer x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    set c [fy $y1]
    set d [fy $y2]
    paint_box $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

# Metal1 line on a level, 0.21 um high so that a Via1 can land on it, and
# at least 0.45 um long for M1.d
proc level_line {lev x1 x2} {
    global level
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    if {$right - $left < 0.45} {
        set middle [expr {($left + $right) / 2}]
        set left [expr {$middle - 0.225}]
        set right [expr {$middle + 0.225}]
    }
    fbox metal1 $left [expr {$level($lev) - 0.105}] $right [expr {$level($lev) + 0.105}]
}

# Via1 on a Metal2 track, in cell coordinates. The track and the Metal1
# line through it give the enclosures.
proc track_via {x y} {
    paint_box m2c [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Poly contact with its 0.30 um head, centred at frame x on a level
proc poly_contact {x lev} {
    global level
    set y $level($lev)
    fbox poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    fbox pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    fbox metal1 [expr {$x - 0.08}] [expr {$y - 0.105}] [expr {$x + 0.08}] [expr {$y + 0.105}]
}

# DEVICE STRIPS
# A diffusion strip of width w from y0 up, with contacts at the given columns
# (net "-" for none). Under 0.30 um the strip grows a dogbone at each contact.
proc strip {diff cont x0 x1 y0 w contacts nets} {
    fbox $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    set high [expr {max($w, 0.30)}]
    foreach c $contacts net $nets {
        if {$net eq "-"} continue
        if {$w < 0.30} {
            fbox $diff [expr {$c - 0.07}] $y0 [expr {$c + 0.23}] [expr {$y0 + 0.30}]
        }
        fbox $cont $c [expr {$y0 + 0.07}] [expr {$c + 0.16}] [expr {$y0 + $high - 0.07}]
        fbox metal1 [expr {$c - 0.05}] [expr {$y0 + 0.07}] [expr {$c + 0.21}] [expr {$y0 + $high - 0.07}]
    }
}

# NMOS and PMOS strips sharing count gate columns, from x0 to the right. The
# last gate keeps end_gap to the last contact. Returns contacts, gates, right end.
proc device_pair {x0 count end_gap wn wp n_nets p_nets} {
    global n_bottom p_bottom n_max p_max gate_gap gate_long
    if {$wn > $n_max + 1e-9 || $wp > $p_max + 1e-9} {
        error "a gate of $wn/$wp um is wider than the $n_max/$p_max um strips of a shared gate column"
    }
    set contacts [list [expr {$x0 + 0.07}]]
    set gates {}
    for {set i 1} {$i <= $count} {incr i} {
        set gate [expr {[lindex $contacts end] + 0.16 + $gate_gap}]
        lappend gates $gate
        set gap [expr {$i == $count ? $end_gap : $gate_gap}]
        lappend contacts [expr {$gate + $gate_long + $gap}]
    }
    set right [expr {[lindex $contacts end] + 0.23}]
    strip ndiff ndc $x0 $right $n_bottom $wn $contacts $n_nets
    strip pdiff pdc $x0 $right $p_bottom $wp $contacts $p_nets
    foreach gate $gates {
        fbox poly $gate [expr {$n_bottom - 0.18}] [expr {$gate + $gate_long}] [expr {$p_bottom + $wp + 0.18}]
    }
    return [list $contacts $gates $right]
}

proc contact_top {w base} {
    return [expr {$base + max($w, 0.30) - 0.07}]
}

# SUPPLY CONNECTIONS
# A PMOS source rises to the VDD rail. An NMOS source either drops to the VSS
# rail of a logic slice or lands a Via1 for a Metal2 VSS line (array rows).
proc vdd_riser {c wp} {
    global p_bottom rail_bottom
    fbox metal1 [expr {$c - 0.05}] [expr {$p_bottom + 0.07}] [expr {$c + 0.21}] [expr {$rail_bottom + 0.05}]
}

set vss_columns {}
proc vss_drop {c mode} {
    global n_bottom vss_columns column_ys
    if {$mode eq "rail"} {
        fbox metal1 [expr {$c - 0.05}] 0.20 [expr {$c + 0.21}] [expr {$n_bottom + 0.23}]
    } else {
        set x [format %.3f [fx [expr {$c + 0.08}]]]
        set y [fy [expr {$n_bottom + 0.15}]]
        via1 $x $y
        lappend vss_columns $x
        lappend column_ys(VSS$x) $y
    }
}

# Vertical Metal1 strap from the NMOS contact to the PMOS contact
proc out_strap {c wn wp} {
    global n_bottom p_bottom
    fbox metal1 [expr {$c - 0.05}] [expr {$n_bottom + 0.07}] [expr {$c + 0.21}] [contact_top $wp $p_bottom]
}

# GATES
# Every gate faces right in its frame: inputs on the left, output on the right.

proc fingers {wp wn} {
    global n_max p_max
    return [expr {max(int(ceil($wp / $p_max - 1e-9)), int(ceil($wn / $n_max - 1e-9)))}]
}

# Inverter, split into fingers where a device is wider than its strip. The
# gates join on a poly bar at level head_level, as high as a contact head so
# that it leaves no notch (Gat.b), which ends in the input contact at head_x
# in the band between the strips. Returns the output strap columns and the
# right end.
proc inverter {x0 wp wn head_x head_level vss_mode} {
    global level gate_long gate_gap
    set count [fingers $wp $wn]
    set finger_p [expr {round($wp / $count / 0.005) * 0.005}]
    set finger_n [expr {round($wn / $count / 0.005) * 0.005}]
    foreach {total finger} [list $wp $finger_p $wn $finger_n] {
        if {abs($finger * $count - $total) > 0.005 * $total} {
            error "$total um in $count fingers of $finger um is more than 0.5% off"
        }
    }
    set n_nets {}
    set p_nets {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend n_nets [expr {$i % 2 ? "OUT" : "VSS"}]
        lappend p_nets [expr {$i % 2 ? "OUT" : "VDD"}]
    }
    lassign [device_pair $x0 $count $gate_gap $finger_n $finger_p $n_nets $p_nets] contacts gates right

    # Poly bar and input contact
    set y $level($head_level)
    set bar_left [expr {min($head_x, [lindex $gates 0])}]
    set bar_right [expr {max($head_x, [lindex $gates end] + $gate_long)}]
    fbox poly $bar_left [expr {$y - 0.15}] $bar_right [expr {$y + 0.15}]
    poly_contact $head_x $head_level

    set straps {}
    foreach c $contacts net $n_nets {
        if {$net eq "OUT"} {
            out_strap $c $finger_n $finger_p
            lappend straps $c
        } else {
            vdd_riser $c $finger_p
            vss_drop $c $vss_mode
        }
    }
    if {[llength $straps] > 1} {
        level_line 3 [expr {[lindex $straps 0] - 0.05}] [expr {[lindex $straps end] + 0.21}]
    }
    return [list $straps $right]
}

# NAND of two or three inputs and the inverter it drives. Inputs in series
# order from VSS, each with its poly contact in its own column on levels 1 to
# 3; the last input sits next to the output. The inverter input is a poly
# contact inside the NAND output strap, on level 2. Returns the input contact
# x positions, the inverter's output straps and the right end.
proc and_gate {x0 inputs nand_p nand_n inv_p inv_n vss_mode} {
    global level p_bottom n_bottom strap_gap gate_long
    if {$inputs == 3} {
        set n_nets {VSS - - OUT}
        set p_nets {VDD OUT VDD OUT}
    } else {
        set n_nets {VSS - OUT}
        set p_nets {OUT VDD OUT}
    }
    lassign [device_pair $x0 $inputs $strap_gap $nand_n $nand_p $n_nets $p_nets] contacts gates nand_right
    set pins {}
    set lev 1
    foreach gate $gates {
        set x [expr {$gate + $gate_long / 2}]
        poly_contact $x $lev
        lappend pins $x
        incr lev
    }
    set out [lindex $contacts end]
    foreach c $contacts n $n_nets p $p_nets {
        if {$n eq "VSS"} {vss_drop $c $vss_mode}
        if {$p eq "VDD"} {vdd_riser $c $nand_p}
    }
    out_strap $out $nand_n $nand_p

    # PMOS outputs away from the strap join it on level 4
    set join_bottom [expr {$level(4) - 0.08}]
    foreach c [lrange $contacts 0 end-1] p [lrange $p_nets 0 end-1] {
        if {$p ne "OUT"} continue
        fbox metal1 [expr {$c - 0.05}] $join_bottom [expr {$c + 0.21}] [expr {$p_bottom + 0.30}]
        fbox metal1 [expr {$c - 0.05}] $join_bottom [expr {$out + 0.21}] [expr {$level(4) + 0.08}]
    }

    set inv_left [expr {$nand_right + 0.21}]
    lassign [inverter $inv_left $inv_p $inv_n [expr {$out + 0.13}] 2 $vss_mode] straps right
    return [list $pins $straps $right]
}

# NOR of two inputs: parallel NMOS with the output between them, series PMOS
# from VDD at the left to the output at the right. Each gate ends in a poly
# contact on level 1 beyond its own end: the first left of the strips, the
# second right of them. The output joins on level 3. Returns the two input
# contact x positions, the output column and the right end.
proc nor_gate {x0 nor_p nor_n vss_mode} {
    global level p_bottom n_bottom gate_long gate_gap
    lassign [device_pair $x0 2 $gate_gap $nor_n $nor_p {VSS OUT VSS} {VDD - OUT}] contacts gates right
    lassign $contacts c0 c1 c2
    lassign $gates g1 g2
    vss_drop $c0 $vss_mode
    vss_drop $c2 $vss_mode
    vdd_riser $c0 $nor_p

    set left_pin [expr {$c0 + 0.08}]
    set right_pin [expr {$c2 + 0.47}]
    set y $level(1)
    fbox poly $left_pin [expr {$y - 0.15}] [expr {$g1 + $gate_long}] [expr {$y + 0.15}]
    fbox poly $g2 [expr {$y - 0.15}] $right_pin [expr {$y + 0.15}]
    poly_contact $left_pin 1
    poly_contact $right_pin 1

    fbox metal1 [expr {$c1 - 0.05}] [expr {$n_bottom + 0.07}] [expr {$c1 + 0.21}] [expr {$level(3) + 0.105}]
    fbox metal1 [expr {$c2 - 0.05}] [expr {$level(3) - 0.105}] [expr {$c2 + 0.21}] [contact_top $nor_p $p_bottom]
    level_line 3 [expr {$c1 - 0.05}] [expr {$c2 + 0.21}]
    return [list $left_pin $right_pin $c2 $right]
}

# FLOORPLAN (um)
# x from the decoder's left edge, y from the foot of row 0 as in the column.
# Left to right: the read driver (mirrored), the Metal2 tracks, the write
# driver, and a margin that keeps the n-well 1.80 um (NW.b1) from the VDDA
# n-well of the column abutting on the right.
proc nand_width {inputs} {
    global strap_gap
    return [expr {0.07 + $inputs * 0.57 + $strap_gap - 0.14 + 0.23}]
}

proc and_width {inputs inv_p inv_n} {
    return [expr {[nand_width $inputs] + 0.21 + 0.30 + [fingers $inv_p $inv_n] * 0.57}]
}

# Last output strap of the inverter of an AND, from the AND's left end
proc and_out_strap {inputs inv_p inv_n} {
    set count [fingers $inv_p $inv_n]
    set last [expr {$count % 2 ? $count : $count - 1}]
    return [expr {[nand_width $inputs] + 0.21 + 0.07 + $last * 0.57}]
}

set driver [and_width 3 [width drv_p] [width drv_n]]
set read_x [expr {0.31 + $driver}]
set read_vss [expr {$read_x - 0.15}]
set track_names {PHASE RPH PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WPH VDD}
# The drivers' VSS via pads are 0.21 um wide, so the outer tracks keep 0.42 um to them
set x [expr {$read_vss + 0.01}]
foreach name $track_names {
    set x [expr {$x + $track_pitch}]
    set column($name) $x
}
set write_x [expr {$column(VDD) + 0.42 - 0.15}]
set nwell_right [expr {$write_x + $driver + 0.31}]
set decoder_width [expr {$nwell_right + 1.80}]
set column(VSS) [expr {$decoder_width - 0.46}]

foreach name {A3 A3B A4 A4B} offset {0.87 1.28 1.69 2.10} {
    set column($name) [expr {$decoder_width - $offset}]
}

# RWLR leaves the replica row's output strap on Metal2 and runs down the
# left edge, with the low address bus beside it. A1 keeps twice the minimum
# space from RWLR, which it would otherwise load with about 5 fF.
set column(RWLR) [expr {$read_x - [and_out_strap 3 [width drv_p] [width drv_n]] - 0.08}]
foreach name {A1 A1B A2 A2B} offset {0.62 1.03 1.44 1.85} {
    set column($name) [expr {$column(RWLR) + $offset}]
}

# N-well ties sit among the tracks, clear of the left predecoder in a slice
set tie_n_x [expr {$column(PL0) - 0.15}]
set slice_tie_n_x [expr {max($tie_n_x, $column(A2B) - 0.80 + [and_width 2 [width pre_inv_p] [width pre_inv_n]] + 0.30)}]

# Via bookkeeping: every Metal2 column runs between its outermost vias
array set column_ys {}
proc column_via {name x y} {
    global column_ys
    track_via $x $y
    lappend column_ys($name) $y
}

proc net_via {name lev} {
    global level column
    column_via $name $column($name) [fy $level($lev)]
}

# Row wiring shared by array rows and the replica row
proc row_supplies {} {
    global rail_bottom pitch nwell_bottom nwell_right decoder_width tie_n_x column
    fbox metal1 0 $rail_bottom [expr {$decoder_width - 0.30}] $pitch
    fbox nwell 0 $nwell_bottom $nwell_right $pitch
    fbox nsd $tie_n_x 4.40 [expr {$tie_n_x + 0.30}] 4.82
    fbox nsc [expr {$tie_n_x + 0.07}] 4.53 [expr {$tie_n_x + 0.23}] 4.69
    fbox metal1 [expr {$tie_n_x + 0.02}] 4.53 [expr {$tie_n_x + 0.28}] [expr {$rail_bottom + 0.05}]

    # Substrate tie in the margin, strapped to the VSS column
    set tie [expr {$nwell_right + 0.10}]
    fbox psd $tie 0.60 [expr {$tie + 0.70}] 0.90
    fbox psc [expr {$tie + 0.07}] 0.67 [expr {$tie + 0.63}] 0.83
    fbox metal1 [expr {$tie + 0.02}] 0.645 [expr {$column(VSS) + 0.145}] 0.855
    column_via VSS $column(VSS) [fy 0.75]
}

# ARRAY ROW
proc array_row {row} {
    global pitch read_x write_x decoder_width band_bottom band_top wwl_bottom n_bottom column level
    if {$row % 2 == 0} {
        set oy [expr {$row * $pitch}]
        set sy 1
    } else {
        set oy [expr {($row + 1) * $pitch}]
        set sy -1
    }
    set nand_p [width row_nand_p]
    set nand_n [width row_nand_n]
    set drv_p [width drv_p]
    set drv_n [width drv_n]
    in_frame $read_x $oy -1 $sy {
        lassign [and_gate 0 3 $nand_p $nand_n $drv_p $drv_n via] read_pins read_straps
    }
    in_frame $write_x $oy 1 $sy {
        lassign [and_gate 0 3 $nand_p $nand_n $drv_p $drv_n via] write_pins write_straps
    }
    set pre_low PL[expr {$row & 3}]
    set pre_high PH[expr {$row >> 2}]
    in_frame 0 $oy 1 $sy {
        lassign $read_pins read_low read_high read_phase
        lassign $write_pins write_low write_high write_phase
        level_line 1 [expr {$read_x - $read_low - 0.13}] [expr {$write_x + $write_low + 0.13}]
        net_via $pre_low 1
        level_line 2 [expr {$read_x - $read_high - 0.13}] [expr {$write_x + $write_high + 0.13}]
        net_via $pre_high 2
        level_line 3 [expr {$read_x - $read_phase - 0.13}] [expr {$column(RPH) + 0.145}]
        net_via RPH 3
        level_line 3 [expr {$column(WPH) - 0.145}] [expr {$write_x + $write_phase + 0.13}]
        net_via WPH 3

        # Read wordline: down the output strap and along the band to the edge
        set strap [expr {$read_x - [lindex $read_straps end] - 0.21}]
        fbox metal1 $strap $band_bottom [expr {$strap + 0.26}] [expr {$n_bottom + 0.10}]
        fbox metal1 $strap $band_bottom $decoder_width $band_top

        # Write wordline: from the output strap straight to the edge
        set strap [expr {$write_x + [lindex $write_straps end] - 0.05}]
        fbox metal1 $strap $wwl_bottom $decoder_width [expr {$wwl_bottom + 0.26}]

        row_supplies
        if {$row % 2 == 0} {
            column_via VDD $column(VDD) [fy $pitch]
        }
    }
}

# REPLICA ROW
# The read driver of a real row, below row 0 and mirrored against it. Its
# predecode inputs are tied to VDD, its phase is PHASE, and its output goes
# down to the replica load on the RWLR column. The band, which carries the
# wordline in a real row, here joins the Metal2 VSS lines of the drivers.
proc replica_row {} {
    global pitch read_x decoder_width band_bottom band_top column vss_columns rail_bottom level
    in_frame $read_x 0 -1 -1 {
        lassign [and_gate 0 3 [width row_nand_p] [width row_nand_n] [width drv_p] [width drv_n] via] pins straps
    }
    in_frame 0 0 1 -1 {
        lassign $pins low high phase
        level_line 1 [expr {$read_x - $low - 0.13}] [expr {$column(VDD) + 0.145}]
        level_line 2 [expr {$read_x - $high - 0.13}] [expr {$column(VDD) + 0.145}]
        fbox metal1 [expr {$column(VDD) - 0.105}] $level(1) [expr {$column(VDD) + 0.105}] $level(2)
        net_via VDD 1
        level_line 3 [expr {$read_x - $phase - 0.13}] [expr {$column(PHASE) + 0.145}]
        net_via PHASE 3
        if {abs($read_x - [lindex $straps end] - 0.08 - $column(RWLR)) > 1e-6} {
            error "replica output strap is off the RWLR column"
        }
        column_via RWLR $column(RWLR) [fy 2.00]

        fbox metal1 0.20 $band_bottom [expr {$column(VSS) + 0.145}] $band_top
        column_via VSS $column(VSS) [fy 0.24]
        row_supplies
        column_via VDD $column(VDD) [fy [expr {($rail_bottom + $pitch) / 2}]]
    }
}

# REPLICA LOAD
# The load of a real read wordline: the cell's foot devices, one for each
# column, and a Metal1 wire as long as the array is wide. The devices stand in
# two strips of eight on shared gate columns, contacted on the wire between
# the strips. The rest of the wire is a comb whose fingers each have a VSS
# line 0.22 um away on one side and 0.63 um away on the other, as a wordline
# has its mirrored neighbour and the cell's VSS strap.
proc replica_load {top} {
    global column decoder_width columns cell_width
    set foot [lindex [cell_gates RWL] 0]
    lassign $foot device model foot_w foot_l
    set foot_w [string trimright $foot_w u]
    set foot_l [string trimright $foot_l u]
    set diff [expr {$model eq "sg13_hv_nmos" ? "hvndiff" : "ndiff"}]
    set cont [expr {$model eq "sg13_hv_nmos" ? "hvndc" : "ndc"}]
    set count [expr {$columns * [llength [cell_gates RWL]]}]
    set per_strip [expr {($count + 1) / 2}]
    set slot [expr {$foot_l + 0.11 + 0.16 + 0.11}]

    set spine [expr {$column(RWLR) - 0.13}]
    set vss_spine [expr {$column(VSS) - 0.13}]
    set inner [expr {$spine + 0.26 + 0.22}]

    # VSS buses and the strips between them
    set bus_a_top [expr {$top - 0.40}]
    set a_top [expr {$bus_a_top - 0.30 - 0.35}]
    set a_bottom [expr {$a_top - $foot_w}]
    set wire [expr {$a_bottom - 0.25}]
    set b_top [expr {$wire - 0.25}]
    set b_bottom [expr {$b_top - $foot_w}]
    set bus_b_top [expr {$b_bottom - 0.35}]
    fbox metal1 $inner [expr {$bus_a_top - 0.30}] [expr {$vss_spine + 0.26}] $bus_a_top
    fbox metal1 $inner [expr {$bus_b_top - 0.30}] [expr {$vss_spine + 0.26}] $bus_b_top
    column_via VSS $column(VSS) [expr {$bus_a_top - 0.15}]
    column_via VSS $column(VSS) [expr {$bus_b_top - 0.15}]

    set left [expr {($decoder_width - (0.30 + $per_strip * $slot)) / 2}]
    set left [expr {round($left / 0.005) * 0.005}]
    set right [expr {$left + 0.30 + $per_strip * $slot}]
    fbox $diff $left $a_bottom $right $a_top
    if {$count > $per_strip} {
        fbox $diff $left $b_bottom $right $b_top
    }
    for {set i 0} {$i <= $per_strip} {incr i} {
        set c [expr {$left + 0.07 + $i * $slot}]
        fbox $cont $c [expr {$a_bottom + 0.07}] [expr {$c + 0.16}] [expr {$a_top - 0.07}]
        fbox metal1 [expr {$c - 0.05}] [expr {$a_bottom + 0.07}] [expr {$c + 0.21}] [expr {$bus_a_top - 0.15}]
        if {$count > $per_strip} {
            fbox $cont $c [expr {$b_bottom + 0.07}] [expr {$c + 0.16}] [expr {$b_top - 0.07}]
            fbox metal1 [expr {$c - 0.05}] [expr {$bus_b_top - 0.15}] [expr {$c + 0.21}] [expr {$b_top - 0.07}]
        }
        if {$i == $per_strip} break
        set gate [expr {$c + 0.27}]
        set gate_bottom [expr {$count > $per_strip ? $b_bottom - 0.18 : $wire - 0.15}]
        fbox poly $gate $gate_bottom [expr {$gate + $foot_l}] [expr {$a_top + 0.18}]
        fbox pc [expr {$gate + $foot_l / 2 - 0.08}] [expr {$wire - 0.08}] [expr {$gate + $foot_l / 2 + 0.08}] [expr {$wire + 0.08}]
    }
    set line_end [expr {$right - 0.07}]
    fbox metal1 $spine [expr {$wire - 0.13}] $line_end [expr {$wire + 0.13}]
    set length [expr {$line_end - $column(RWLR)}]

    # Comb
    set target [expr {$columns * $cell_width}]
    set finger_end [expr {$vss_spine - 0.63}]
    set finger_top [expr {$bus_b_top - 0.30 - 0.63}]
    set finger 0
    while {$length < $target - 1e-6} {
        set y [expr {$finger_top - 0.13}]
        set length [expr {$length + ($wire - $y)}]
        if {$finger > 0} {set length [expr {$length - ($wire - $previous)}]}
        set previous $y
        set end [expr {min($finger_end, $column(RWLR) + $target - $length)}]
        set end [expr {round($end / 0.005) * 0.005}]
        if {$end - $spine < 1.0} {error "replica comb ends in a stub; change the finger pitch"}
        fbox metal1 $spine [expr {$finger_top - 0.26}] $end $finger_top
        set length [expr {$length + $end - $column(RWLR)}]
        set vss_top [expr {$finger_top - 0.26 - 0.22}]
        fbox metal1 $inner [expr {$vss_top - 0.26}] [expr {$vss_spine + 0.26}] $vss_top
        set finger_top [expr {$vss_top - 0.26 - 0.63}]
        incr finger
    }
    fbox metal1 $spine [expr {$previous - 0.13}] [expr {$spine + 0.26}] $wire
    fbox metal1 $vss_spine [expr {$finger_top + 0.63}] [expr {$vss_spine + 0.26}] $bus_a_top

    # Both vias on straight runs of their spines, clear of the corners (V1.c1)
    set first [expr {$bus_b_top - 0.30 - 0.63 - 0.13}]
    column_via RWLR $column(RWLR) [expr {($wire + $first) / 2}]
    column_via VSS $column(VSS) [expr {$first - 0.13 - 0.22 - 0.13 - 0.63 / 2}]
    puts "cambra_decoder: replica wire [format %.2f $length] um in $finger fingers and the device line"
    return $finger_top
}

# LOGIC SLICES
# Below the replica load, each slice holds gates to the left and right of the
# tracks and joins them to Metal2 columns on its levels. A slice is either
# upright (VSS rail at the bottom) or mirrored (VSS rail at the top); mirrored
# slices pair with the upright slice below across a shared VDD rail.
proc slice_frame {top mirrored} {
    global pitch
    if {$mirrored} {
        return [list $top -1]
    }
    return [list [expr {$top - $pitch}] 1]
}

# vss_via: "boundary" for a rail shared with the slice below, "inside" for a
# rail of its own, "none" where the slice above lands the via.
proc slice_supplies {mirrored vss_via} {
    global pitch rail_bottom nwell_bottom nwell_right decoder_width column
    global slice_tie_n_x
    set tie_n_x $slice_tie_n_x
    fbox metal1 0 0 [expr {$decoder_width - 0.30}] 0.37
    fbox metal1 0 $rail_bottom [expr {$decoder_width - 0.30}] $pitch
    fbox nwell 0 $nwell_bottom $nwell_right $pitch
    fbox nsd $tie_n_x 4.40 [expr {$tie_n_x + 0.30}] 4.82
    fbox nsc [expr {$tie_n_x + 0.07}] 4.53 [expr {$tie_n_x + 0.23}] 4.69
    fbox metal1 [expr {$tie_n_x + 0.02}] 4.53 [expr {$tie_n_x + 0.28}] [expr {$rail_bottom + 0.05}]

    # Substrate tie in the margin: one on a rail shared by a pair, drawn by the
    # upright slice, or one inside a rail of its own
    set tie [expr {$nwell_right + 0.10}]
    switch $vss_via {
        boundary {
            fbox psd $tie -0.15 [expr {$tie + 0.70}] 0.15
            fbox psc [expr {$tie + 0.07}] -0.08 [expr {$tie + 0.63}] 0.08
            column_via VSS $column(VSS) [fy 0]
        }
        inside {
            fbox psd $tie 0.035 [expr {$tie + 0.70}] 0.335
            fbox psc [expr {$tie + 0.07}] 0.105 [expr {$tie + 0.63}] 0.265
            column_via VSS $column(VSS) [fy 0.185]
        }
    }
    if {$mirrored} {
        column_via VDD $column(VDD) [fy $pitch]
    }
}

# A NAND2 and inverter predecoding one line, facing the tracks
proc predecoder {group k side} {
    global column read_x write_x driver
    if {$group eq "L"} {
        lassign {A2 A1} high low
    } else {
        lassign {A4 A3} high low
    }
    set in_high [expr {$k & 2 ? $high : "${high}B"}]
    set in_low [expr {$k & 1 ? $low : "${low}B"}]
    set gate_args [list 0 2 [width pre_nand_p] [width pre_nand_n] [width pre_inv_p] [width pre_inv_n] rail]
    if {$side eq "left"} {
        set x0 [expr {$column(A2B) - 0.80}]
        set sx 1
    } else {
        set x0 [expr {$write_x + $driver}]
        set sx -1
    }
    upvar 1 oy oy sy sy
    in_frame $x0 $oy $sx $sy {
        lassign [and_gate {*}$gate_args] pins straps
    }
    in_frame 0 $oy 1 $sy {
        lassign $pins low_pin high_pin
        foreach pin [list $low_pin $high_pin] net [list $in_low $in_high] lev {1 2} {
            set x [expr {$x0 + $sx * $pin}]
            level_line $lev [expr {min($x - 0.13, $column($net) - 0.145)}] [expr {max($x + 0.13, $column($net) + 0.145)}]
            net_via $net $lev
        }
        set strap [expr {$x0 + $sx * ([lindex $straps end] + 0.08)}]
        set line P$group$k
        level_line 3 [expr {min($strap - 0.13, $column($line) - 0.145)}] [expr {max($strap + 0.13, $column($line) + 0.145)}]
        net_via $line 3
    }
}

# An address inverter between its two bus columns
proc address_inverter {name side} {
    global column write_x driver
    if {$side eq "left"} {
        set x0 [expr {$column(A2B) + 0.30}]
        set sx 1
    } else {
        set x0 [expr {$write_x + $driver}]
        set sx -1
    }
    upvar 1 oy oy sy sy
    in_frame $x0 $oy $sx $sy {
        lassign [inverter 0 [width addr_p] [width addr_n] 0.15 1 rail] straps
    }
    in_frame 0 $oy 1 $sy {
        set head [expr {$x0 + $sx * 0.15}]
        level_line 1 [expr {min($head - 0.13, $column($name) - 0.145)}] [expr {max($head + 0.13, $column($name) + 0.145)}]
        net_via $name 1
        set strap [expr {$x0 + $sx * ([lindex $straps end] + 0.08)}]
        level_line 3 [expr {min($strap - 0.13, $column(${name}B) - 0.145)}] [expr {max($strap + 0.13, $column(${name}B) + 0.145)}]
        net_via ${name}B 3
    }
}

# Phase OR: the NOR between the RPH and WPH tracks, then two delay inverters
# to its left whose output drops on Metal2 to the last inverter in the slice
# below, which drives PHASE.
set chain_column 1.48
proc phase_or_upper {} {
    global column chain_column
    upvar 1 oy oy sy sy
    set nor_x [expr {$column(WPH) - 0.60}]
    in_frame $nor_x $oy -1 $sy {
        lassign [nor_gate 0 [width or_nor_p] [width or_nor_n] rail] wph_pin rph_pin out_contact
    }
    set first_x 3.30
    set second_x [expr {$chain_column + 0.72}]
    in_frame $first_x $oy -1 $sy {
        lassign [inverter 0 [width or_dly_p] [width or_dly_n] 0.15 3 rail] first_straps
    }
    in_frame $second_x $oy -1 $sy {
        lassign [inverter 0 [width or_dly_p] [width or_dly_n] 0.15 3 rail] second_straps
    }
    in_frame 0 $oy 1 $sy {
        set x [expr {$nor_x - $wph_pin}]
        level_line 1 [expr {$x - 0.13}] [expr {$column(WPH) + 0.145}]
        net_via WPH 1
        set x [expr {$nor_x - $rph_pin}]
        level_line 1 [expr {$column(RPH) - 0.145}] [expr {$x + 0.13}]
        net_via RPH 1
        level_line 3 [expr {$first_x - 0.15 - 0.13}] [expr {$nor_x - $out_contact + 0.05}]
        level_line 3 [expr {$second_x - 0.15 - 0.13}] [expr {$first_x - [lindex $first_straps end] - 0.08}]
        set strap [expr {$second_x - [lindex $second_straps end] - 0.08}]
        if {abs($strap - $chain_column) > 1e-6} {error "phase chain strap at $strap, not on its column"}
        column_via CHAIN $chain_column [fy 2.00]
    }
}

proc phase_or_lower {} {
    global column chain_column
    upvar 1 oy oy sy sy
    set x0 [expr {$chain_column - 0.15}]
    in_frame $x0 $oy 1 $sy {
        lassign [inverter 0 [width or_inv_p] [width or_inv_n] 0.15 1 rail] straps
    }
    in_frame 0 $oy 1 $sy {
        level_line 1 [expr {$chain_column - 0.15}] [expr {$chain_column + 0.15}]
        column_via CHAIN $chain_column [fy 1.60]
        set strap [expr {$x0 + [lindex $straps end] - 0.05}]
        level_line 3 $strap [expr {$column(PHASE) + 0.145}]
        net_via PHASE 3
    }
}

# SLICES, top down: contents of each side
set slices {
    {or_upper}      {}
    {or_lower}      {}
    {pre L 0 left}  {pre H 0 right}
    {pre L 1 left}  {pre H 1 right}
    {pre L 2 left}  {pre H 2 right}
    {pre L 3 left}  {pre H 3 right}
    {inv A1 left}   {inv A3 right}
    {inv A2 left}   {inv A4 right}
}

proc draw_slices {top} {
    global slices pitch
    set count [expr {[llength $slices] / 2}]
    set index 0
    foreach {left right} $slices {
        set mirrored [expr {$index % 2 == 0}]
        lassign [slice_frame $top $mirrored] oy sy
        if {$mirrored} {
            set vss_via [expr {$index == 0 ? "inside" : "none"}]
        } else {
            set vss_via [expr {$index == $count - 1 ? "inside" : "boundary"}]
        }
        in_frame 0 $oy 1 $sy {
            slice_supplies $mirrored $vss_via
        }
        foreach part [list $left $right] {
            switch [lindex $part 0] {
                or_upper {phase_or_upper}
                or_lower {phase_or_lower}
                pre {predecoder [lindex $part 1] [lindex $part 2] [lindex $part 3]}
                inv {address_inverter [lindex $part 1] [lindex $part 2]}
            }
        }
        set top [expr {$top - $pitch}]
        incr index
    }
    return $top
}

# METAL2 COLUMNS
# Each column runs from its lowest via to its highest; pins reach on down to
# the bottom edge.
proc draw_columns {bottom} {
    global column column_ys
    set pins {A1 A2 A3 A4 WPH RPH RWLR VDD VSS}
    foreach name [array names column_ys] {
        set ys [lsort -real $column_ys($name)]
        set low [expr {[lindex $ys 0] - 0.145}]
        set high [expr {[lindex $ys end] + 0.145}]
        if {$name in $pins} {set low $bottom}
        set x $column($name)
        paint_box metal2 [expr {$x - 0.10}] $low [expr {$x + 0.10}] $high
    }
    foreach name $pins {
        set x $column($name)
        port_label $name metal2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] [expr {$bottom + 0.40}]
    }
}

proc draw_decoder {} {
    global rows pitch column vss_columns column_ys decoder_width band_bottom wwl_bottom chain_column
    load cambra_decoder
    for {set row 0} {$row < $rows} {incr row} {
        array_row $row
    }
    replica_row
    set column(CHAIN) $chain_column

    # Metal2 VSS lines of the drivers, joined on the replica row's band
    foreach x [lsort -unique -real $vss_columns] {
        set column(VSS$x) $x
        column_via VSS$x $x -0.24
    }

    set top [replica_load -$pitch]
    set bottom [draw_slices $top]
    draw_columns $bottom

    # Wordline pins where the column's pins land on the right edge
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $pitch}]
        foreach {name low} [list WWL $wwl_bottom RWL $band_bottom] {
            if {$row % 2 == 0} {
                set y1 [expr {$base + $low}]
            } else {
                set y1 [expr {$base + $pitch - $low - 0.26}]
            }
            port_label $name$row metal1 [expr {$decoder_width - 0.30}] $y1 $decoder_width [expr {$y1 + 0.26}]
        }
    }
    puts [format "cambra_decoder: %.2f x %.2f um" $decoder_width [expr {$rows * $pitch - $bottom}]]
    save cambra_decoder
}

# A script error must stop Magic with a failure, not leave it at its prompt.
if {[catch {
    draw_decoder
    gds write cambra_decoder.gds
} message]} {
    puts stderr "cambra_decoder: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
