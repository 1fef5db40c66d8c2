# Run by Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/cambra_column.tcl, with CAMBRA_LAYOUT_DIR naming the output folder.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out_dir [expr {[info exists env(CAMBRA_LAYOUT_DIR)] ? $env(CAMBRA_LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir
snap internal

# BIT CELL
# The cell is 4.90 by 5.10 um. Bottom to top: the read wordline, the read
# stack, the write wordline, the NMOS strip, the cross-coupling and the PMOS
# strip under the VDDA rail. Odd rows are mirrored, so a pair shares its
# n-well, its n-well tie, its VDDA rail and its thick-oxide region.
set cell_width 4.90
set cell_height 5.10

# Gate columns along the NMOS strip: pass gate, pull-down, pull-down, pass gate
set strip_left 0.45
set pass_left 0.79
set pull_left 1.62
set pull_right 2.75
set pass_right 3.58
set strip_right 4.37
set gate_long 0.45

# Rows (y)
set rwl_bottom 0.11
set read_bottom 0.46
set read_top 2.06
set wwl_bottom 2.26
set nmos_bottom 2.67
set pass_top 3.07
set nmos_top 3.27
set nwell_bottom 3.89
# The PMOS strip ends 0.27 um under the cell edge, so that the thick-oxide
# marker of a mirrored pair closes across the edge (a 5 nm sliver there fails
# TGO.e), and no higher, so that the pull-up poly ends of the pair stay
# 0.18 um apart (Gat.b).
set pmos_bottom 4.53
set pmos_top 4.83
set rail_bottom 5.02

# Read stack: thick foot under RWL, thin driver under the Q poly
set foot_left 1.78
set driver_left 2.91
set oxide_edge 2.57

# Metal2 tracks (x centres). RBL keeps at least 0.70 um to its neighbours,
# which sets most of its capacitance, and VDDA meets each rail on the VDDA
# riser.
set track(WBL) 0.60
set track(VDDA) 2.41
set track(VSS) 1.90
set track(RBL) 3.45
set track(WBLB) 4.33
set track(VSS_EDGE) 4.75
set foot_drop 0.60
set tie_x 3.95             ;# n-well tie beside the PMOS strip

proc draw_bitcell {} {
    global cell_width cell_height strip_left pass_left pull_left pull_right pass_right strip_right
    global gate_long rwl_bottom read_bottom read_top wwl_bottom nmos_bottom pass_top nmos_top
    global nwell_bottom pmos_bottom pmos_top rail_bottom foot_left driver_left oxide_edge track
    load cambra_bitcell

    # NMOS STRIP
    # Pass gates are 0.40 wide and pull-downs 0.60, so the strip steps up
    # 0.23 um before each pull-down (Act.c).
    set step_left [expr {$pull_left - 0.23}]
    set step_right [expr {$pull_right + $gate_long + 0.23}]
    paint_box hvndiff $strip_left $nmos_bottom $step_left $pass_top
    paint_box hvndiff $step_left $nmos_bottom $step_right $nmos_top
    paint_box hvndiff $step_right $nmos_bottom $strip_right $pass_top

    # PMOS STRIP
    set pull_left_centre [expr {$pull_left + $gate_long / 2}]
    set pull_right_centre [expr {$pull_right + $gate_long / 2}]
    set pmos_left [expr {$pull_left_centre - 0.30 - 0.34}]
    set pmos_right [expr {$pull_right_centre + 0.30 + 0.34}]
    paint_box hvpdiff $pmos_left $pmos_bottom $pmos_right $pmos_top
    paint_box nwell 0 $nwell_bottom $cell_width $cell_height

    # READ STACK
    # Thick foot and thin driver share one strip (TGO.c and TGO.d). The thin
    # side keeps the full 1.60 um at the oxide edge and steps down to the
    # 0.20 um driver, so the marker does not grow over the thin gate.
    set read_left [expr {$foot_left - 0.34}]
    paint_box hvndiff $read_left $read_bottom $oxide_edge $read_top
    paint_box ndiff $oxide_edge $read_bottom [expr {$oxide_edge + 0.15}] $read_top
    set driver_bottom [expr {$read_top - 0.20}]
    set rbl_contact [expr {$driver_left + 0.13 + 0.18}]
    paint_box ndiff [expr {$oxide_edge + 0.15}] $driver_bottom [expr {$rbl_contact - 0.07}] $read_top
    paint_box ndiff [expr {$rbl_contact - 0.07}] [expr {$read_top - 0.25}] [expr {$rbl_contact + 0.23}] [expr {$read_top + 0.05}]

    # POLY
    # Pass gates drop to their WWL contacts; the Q poly runs on down to the
    # thin driver and narrows to 0.13 um above the read strip.
    set wwl_contact [expr {$wwl_bottom + 0.05}]
    foreach left [list $pass_left $pass_right] {
        paint_box poly $left [expr {$wwl_contact - 0.07}] [expr {$left + $gate_long}] [expr {$pass_top + 0.18}]
    }
    paint_box poly $pull_left [expr {$nmos_bottom - 0.18}] [expr {$pull_left + $gate_long}] [expr {$pmos_bottom - 0.18}]
    paint_box poly $pull_right [expr {$read_top + 0.14}] [expr {$pull_right + $gate_long}] [expr {$pmos_bottom - 0.18}]
    paint_box poly [expr {$pull_left_centre - 0.30}] [expr {$pmos_bottom - 0.18}] [expr {$pull_left_centre + 0.30}] [expr {$pmos_top + 0.18}]
    paint_box poly [expr {$pull_right_centre - 0.30}] [expr {$pmos_bottom - 0.18}] [expr {$pull_right_centre + 0.30}] [expr {$pmos_top + 0.18}]
    paint_box poly $driver_left [expr {$driver_bottom - 0.18}] [expr {$driver_left + 0.13}] [expr {$read_top + 0.14}]
    paint_box poly $foot_left [expr {$rwl_bottom - 0.02}] [expr {$foot_left + $gate_long}] [expr {$read_top + 0.18}]

    # WORDLINES
    paint_box metal1 0 $rwl_bottom $cell_width [expr {$rwl_bottom + 0.26}]
    contact pc [expr {$foot_left + 0.145}] [expr {$rwl_bottom + 0.05}] x
    paint_box metal1 0 $wwl_bottom $cell_width [expr {$wwl_bottom + 0.26}]
    foreach left [list $pass_left $pass_right] {
        contact pc [expr {$left + 0.145}] $wwl_contact x
    }

    # NMOS STRIP CONTACTS
    set row [expr {$nmos_bottom + 0.12}]
    set wbl_x [expr {$strip_left + 0.07}]
    set q_x [expr {$pass_left + $gate_long + 0.11}]
    set vss_x [expr {($pull_left + $gate_long + $pull_right) / 2 - 0.08}]
    set qb_x [expr {$pass_right - 0.11 - 0.16}]
    set wblb_x [expr {$pass_right + $gate_long + 0.11}]
    contact hvndc $wbl_x $row y
    contact hvndc $q_x $row y
    contact hvndc $vss_x $row y
    contact hvndc $qb_x $row y
    contact hvndc $wblb_x $row y
    via1 $track(WBL) [expr {$row + 0.08}]
    paint_box metal1 [expr {$wbl_x - 0.05}] [expr {$row - 0.05}] [expr {$track(WBL) + 0.105}] [expr {$row + 0.21}]
    via1 $track(VSS) [expr {$row + 0.08}]
    paint_box metal1 $track(VSS) [expr {$row - 0.05}] [expr {$vss_x + 0.21}] [expr {$row + 0.21}]
    via1 $track(WBLB) [expr {$row + 0.08}]
    paint_box metal1 [expr {$track(WBLB) - 0.105}] [expr {$row - 0.05}] [expr {$wblb_x + 0.21}] [expr {$row + 0.21}]

    # PMOS STRIP CONTACTS
    set prow [expr {$pmos_bottom + 0.07}]
    set pq_x [expr {$pmos_left + 0.07}]
    set pvdda_x [expr {($pull_left_centre + $pull_right_centre) / 2 - 0.08}]
    set pqb_x [expr {$pmos_right - 0.23}]
    contact hvpdc $pq_x $prow y
    contact hvpdc $pvdda_x $prow y
    contact hvpdc $pqb_x $prow y

    # VDDA RAIL
    paint_box metal1 0 $rail_bottom $cell_width $cell_height
    paint_box metal1 [expr {$pvdda_x - 0.05}] [expr {$prow - 0.05}] [expr {$pvdda_x + 0.21}] $cell_height

    # STORAGE NODES
    # Q and QB rise from the NMOS strip to the PMOS strip and jog across to
    # the opposite gate in the gap between the strips.
    set q_left [expr {min($q_x, $pq_x)}]
    set q_right [expr {max($q_x, $pq_x) + 0.16}]
    paint_box metal1 $q_left $row $q_right [expr {$prow + 0.21}]
    set qb_left [expr {min($qb_x, $pqb_x)}]
    set qb_right [expr {max($qb_x, $pqb_x) + 0.16}]
    paint_box metal1 $qb_left $row $qb_right [expr {$prow + 0.21}]
    set qb_jog [expr {$nmos_top + 0.16}]
    set q_jog [expr {$qb_jog + 0.34}]
    contact pc [expr {$pull_left_centre - 0.08}] $qb_jog x
    paint_box metal1 [expr {$pull_left_centre - 0.13}] $qb_jog $qb_right [expr {$qb_jog + 0.16}]
    contact pc [expr {$pull_right_centre - 0.08}] $q_jog x
    paint_box metal1 $q_left $q_jog [expr {$pull_right_centre + 0.13}] [expr {$q_jog + 0.16}]

    # READ STACK CONTACTS
    set foot_contact [expr {$read_left + 0.07}]
    paint_box hvndc $foot_contact [expr {$read_bottom + 0.14}] [expr {$foot_contact + 0.16}] [expr {$read_top - 0.14}]
    paint_box metal1 [expr {$foot_contact - 0.05}] [expr {$read_bottom + 0.14}] [expr {$foot_contact + 0.21}] [expr {$read_top - 0.14}]
    contact ndc $rbl_contact [expr {$read_top - 0.18}] x
    via1 $track(RBL) [expr {$read_top - 0.10}] x
    paint_box metal1 [expr {$rbl_contact - 0.05}] [expr {$read_top - 0.18}] [expr {$track(RBL) + 0.105}] [expr {$read_top - 0.02}]

    # SUBSTRATE TIE AND VSS STRAP
    paint_box hvpsd 0.45 0.85 0.75 1.55
    contact hvpsc 0.52 1.12 y
    paint_box metal1 0.40 1.00 $cell_width 1.40
    via1 $track(VSS) 1.20
    via1 $track(VSS_EDGE) 1.20

    # METAL2 TRACKS
    foreach name {WBL VDDA VSS RBL WBLB VSS_EDGE} {
        paint_box metal2 [expr {$track($name) - 0.10}] 0 [expr {$track($name) + 0.10}] $cell_height
    }

    # LABELS
    port_label Q metal1 $q_left $q_jog [expr {$q_left + 0.16}] [expr {$q_jog + 0.16}] no
    port_label QB metal1 [expr {$qb_right - 0.16}] $qb_jog $qb_right [expr {$qb_jog + 0.16}] no
    save cambra_bitcell
}

# COLUMN FOOT
# Below row 0, top down: the write stacks with their WEN, DB and D lines,
# the write-bitline precharge in a VDDA n-well, and the read port in a VDD
# n-well. Metal2 tracks of the array run on down where they are needed.
proc draw_foot {} {
    global cell_width track
    load cambra_column_foot

    # WRITE STACKS
    # One strip: WBL, thick enable, thin data, shared VSS, thin data, thick
    # enable, WBLB. The thin part keeps the enable's 1.00 um at each oxide
    # edge and steps down to the 0.50 um data devices, which sit at the
    # bottom of the strip, away from the thick-oxide region of row 0.
    set top -0.50
    set bottom -1.50
    set left 0.45
    set en_left 0.79
    set dat_left 1.92
    set dat_right 2.43
    set en_right 3.24
    set right 4.03
    set dat_top [expr {$bottom + 0.50}]
    paint_box hvndiff $left $bottom [expr {$dat_left - 0.34}] $top
    paint_box ndiff [expr {$dat_left - 0.34}] $bottom [expr {$dat_left - 0.19}] $top
    paint_box ndiff [expr {$dat_left - 0.19}] $bottom [expr {$dat_right + 0.13 + 0.19}] $dat_top
    paint_box ndiff [expr {$dat_right + 0.13 + 0.19}] $bottom [expr {$en_right - 0.34}] $top
    paint_box hvndiff [expr {$en_right - 0.34}] $bottom $right $top

    set wen_y -1.90
    set db_y -2.34
    set d_y -2.78
    foreach x [list $en_left $en_right] {
        paint_box poly $x [expr {$wen_y - 0.02}] [expr {$x + 0.45}] [expr {$top + 0.18}]
        contact pc [expr {$x + 0.145}] [expr {$wen_y + 0.05}] x
    }
    paint_box metal1 [expr {$en_left + 0.10}] $wen_y [expr {$en_right + 0.35}] [expr {$wen_y + 0.26}]
    foreach {x y} [list $dat_left $db_y $dat_right $d_y] {
        paint_box poly $x [expr {$y - 0.02}] [expr {$x + 0.13}] [expr {$dat_top + 0.18}]
        paint_box poly [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.215}] [expr {$y + 0.28}]
        contact pc [expr {$x - 0.015}] [expr {$y + 0.05}] x
    }
    paint_box metal1 [expr {$dat_left - 0.40}] $db_y [expr {$dat_left + 0.20}] [expr {$db_y + 0.26}]
    paint_box metal1 [expr {$dat_right - 0.07}] $d_y [expr {$dat_right + 0.60}] [expr {$d_y + 0.26}]

    paint_box hvndc [expr {$left + 0.07}] [expr {$bottom + 0.14}] [expr {$left + 0.23}] [expr {$top - 0.14}]
    paint_box metal1 [expr {$left + 0.02}] [expr {$bottom + 0.14}] [expr {$left + 0.28}] [expr {$top - 0.14}]
    via1 $track(WBL) [expr {$top - 0.35}]
    paint_box hvndc [expr {$right - 0.23}] [expr {$bottom + 0.14}] [expr {$right - 0.07}] [expr {$top - 0.14}]
    paint_box metal1 [expr {$right - 0.28}] [expr {$bottom + 0.14}] [expr {$right - 0.02}] [expr {$top - 0.14}]
    via1 $track(WBLB) [expr {$top - 0.35}]
    paint_box metal1 [expr {$right - 0.28}] [expr {$top - 0.51}] [expr {$track(WBLB) + 0.15}] [expr {$top - 0.19}]
    set vss_x [expr {$dat_left + 0.13 + 0.11}]
    contact ndc $vss_x [expr {$bottom + 0.17}] x
    via1 $track(VSS) [expr {$bottom + 0.25}] x
    paint_box metal1 [expr {$track(VSS) - 0.22}] [expr {$bottom + 0.145}] [expr {$vss_x + 0.21}] [expr {$bottom + 0.355}]

    # WRITE-BITLINE PRECHARGE
    set nwell_top -2.15
    set nwell_bottom -4.90
    paint_box nwell 0 $nwell_bottom $cell_width $nwell_top
    set ptop -3.16
    set pbottom -3.46
    set gate_left [expr {$left + 0.34}]
    set gate_right [expr {4.37 - 0.34 - 0.13}]
    paint_box pdiff $left $pbottom 4.37 $ptop
    set pch_y -4.00
    foreach x [list $gate_left $gate_right] {
        paint_box poly $x [expr {$pch_y - 0.02}] [expr {$x + 0.13}] [expr {$ptop + 0.18}]
        paint_box poly [expr {$x - 0.085}] [expr {$pch_y - 0.02}] [expr {$x + 0.215}] [expr {$pch_y + 0.28}]
        contact pc [expr {$x - 0.015}] [expr {$pch_y + 0.05}] x
    }
    paint_box metal1 0 $pch_y $cell_width [expr {$pch_y + 0.26}]
    set prow [expr {$pbottom + 0.07}]
    contact pdc [expr {$left + 0.07}] $prow y
    via1 $track(WBL) [expr {$prow + 0.08}]
    contact pdc [expr {4.37 - 0.23}] $prow y
    via1 $track(WBLB) [expr {$prow + 0.08}]
    contact pdc [expr {$track(VDDA) - 0.08}] $prow y
    via1 $track(VDDA) [expr {$prow + 0.08}]

    # VDDA n-well tie
    set tie_top -4.20
    paint_box nsd [expr {$track(VDDA) - 0.15}] [expr {$tie_top - 0.42}] [expr {$track(VDDA) + 0.15}] $tie_top
    contact nsc [expr {$track(VDDA) - 0.08}] [expr {$tie_top - 0.29}] y
    paint_box metal1 [expr {$track(VDDA) - 0.15}] [expr {$tie_top - 0.68}] [expr {$track(VDDA) + 0.15}] [expr {$tie_top - 0.08}]
    via1 $track(VDDA) [expr {$tie_top - 0.52}]

    # READ PORT
    # One PMOS row: VDD, precharge, RBL, keeper, VDD, the stacked sense
    # pull-up and SO; the sense NMOS sits under the lower pull-up. The
    # keeper is 0.15 um wide with dogbone contacts.
    set vdd_top -5.36
    set vdd_nwell_top -5.55
    set row_centre -6.30
    set vdd_nwell_bottom -6.85
    paint_box nwell 0 $vdd_nwell_bottom $cell_width $vdd_nwell_top
    paint_box metal1 0 [expr {$vdd_top - 0.26}] $cell_width $vdd_top

    set pch_left 0.79
    set keep_left 1.33
    set spt_left 2.78
    set spb_left 3.16
    set wide_bottom [expr {$row_centre - 0.20}]
    set wide_top [expr {$row_centre + 0.20}]
    set narrow_bottom [expr {$row_centre - 0.15}]
    set narrow_top [expr {$row_centre + 0.15}]
    paint_box pdiff $left $wide_bottom [expr {$keep_left - 0.07}] $wide_top
    paint_box pdiff [expr {$keep_left - 0.07}] [expr {$row_centre - 0.075}] [expr {$keep_left + 1.07}] [expr {$row_centre + 0.075}]
    paint_box pdiff [expr {$keep_left + 1.07}] $narrow_bottom [expr {$spb_left + 0.47}] $narrow_top
    set crow [expr {$row_centre - 0.08}]
    contact pdc [expr {$left + 0.07}] $crow y
    contact pdc [expr {$pch_left + 0.13 + 0.11}] $crow y
    contact pdc [expr {$spt_left - 0.27}] $crow y
    contact pdc [expr {$spb_left + 0.24}] $crow x
    paint_box metal1 [expr {$left + 0.07}] $crow [expr {$left + 0.23}] [expr {$vdd_top - 0.10}]
    paint_box metal1 [expr {$spt_left - 0.27}] $crow [expr {$spt_left - 0.11}] [expr {$vdd_top - 0.10}]

    # Precharge gate, carried to the PCH_B line on Metal2
    paint_box poly $pch_left [expr {$wide_bottom - 0.50}] [expr {$pch_left + 0.13}] [expr {$wide_top + 0.18}]
    paint_box poly [expr {$pch_left - 0.085}] [expr {$wide_bottom - 0.50}] [expr {$pch_left + 0.215}] [expr {$wide_bottom - 0.20}]
    contact pc [expr {$pch_left - 0.015}] [expr {$wide_bottom - 0.43}] x
    set pch_track 0.25
    paint_box metal1 [expr {$pch_track - 0.22}] [expr {$wide_bottom - 0.43}] [expr {$pch_left + 0.195}] [expr {$wide_bottom - 0.27}]
    via1 $pch_track [expr {$wide_bottom - 0.35}] x
    via1 $pch_track [expr {$pch_y + 0.13}]
    paint_box metal2 [expr {$pch_track - 0.10}] [expr {$wide_bottom - 0.35}] [expr {$pch_track + 0.10}] [expr {$pch_y + 0.13}]

    # Keeper gate to SO
    paint_box poly $keep_left [expr {$row_centre - 0.255}] [expr {$keep_left + 1.00}] [expr {$row_centre + 0.255}]
    paint_box poly [expr {$keep_left + 0.27}] [expr {$wide_bottom - 0.50}] [expr {$keep_left + 0.57}] [expr {$row_centre - 0.255}]
    contact pc [expr {$keep_left + 0.34}] [expr {$wide_bottom - 0.43}] x

    # Sense gates on RBL: both pull-ups joined above the row, the lower
    # pull-up running on down as the NMOS gate
    set n_top [expr {$vdd_nwell_bottom - 0.35}]
    set n_bottom [expr {$n_top - 0.30}]
    paint_box poly $spt_left [expr {$narrow_bottom - 0.18}] [expr {$spt_left + 0.13}] [expr {$narrow_top + 0.32}]
    paint_box poly $spb_left [expr {$n_bottom - 0.18}] [expr {$spb_left + 0.13}] [expr {$narrow_top + 0.32}]
    paint_box poly $spt_left [expr {$narrow_top + 0.07}] [expr {$spb_left + 0.13}] [expr {$narrow_top + 0.37}]
    contact pc [expr {$spt_left + 0.175}] [expr {$narrow_top + 0.14}] x
    paint_box metal1 [expr {$spt_left + 0.125}] [expr {$narrow_top + 0.14}] [expr {$track(RBL) + 0.22}] [expr {$narrow_top + 0.30}]
    via1 $track(RBL) [expr {$narrow_top + 0.22}] x

    # RBL to the precharge and keeper on Metal2
    set rbl_x [expr {$pch_left + 0.13 + 0.19}]
    paint_box metal1 [expr {$rbl_x - 0.08}] $crow [expr {$rbl_x + 0.08}] [expr {$narrow_top + 0.30}]
    via1 $rbl_x [expr {$narrow_top + 0.22}] x
    paint_box metal2 $rbl_x [expr {$narrow_top + 0.12}] $track(RBL) [expr {$narrow_top + 0.32}]

    # Sense NMOS
    set so_x [expr {$spb_left + 0.24}]
    paint_box ndiff [expr {$spb_left - 0.34}] $n_bottom [expr {$spb_left + 0.47}] $n_top
    contact ndc [expr {$spb_left - 0.27}] [expr {$n_bottom + 0.07}] y
    contact ndc $so_x [expr {$n_bottom + 0.07}] y
    paint_box metal1 $so_x [expr {$n_bottom + 0.07}] [expr {$so_x + 0.16}] $crow
    paint_box metal1 [expr {$keep_left + 0.29}] [expr {$wide_bottom - 0.43}] [expr {$so_x + 0.16}] [expr {$wide_bottom - 0.27}]

    # VDD n-well tie
    paint_box nsd 4.10 [expr {$row_centre - 0.21}] 4.40 [expr {$row_centre + 0.21}]
    contact nsc 4.17 $crow y
    paint_box metal1 4.17 $crow 4.33 [expr {$vdd_top - 0.10}]

    # VSS RAIL AND SUBSTRATE TIE
    set vss_top [expr {$n_bottom - 0.30}]
    paint_box metal1 0 [expr {$vss_top - 0.26}] $cell_width $vss_top
    paint_box metal1 [expr {$spb_left - 0.27}] [expr {$n_bottom + 0.07}] [expr {$spb_left - 0.11}] $vss_top
    paint_box psd 4.00 [expr {$n_bottom - 0.25}] 4.50 $n_top
    contact psc 4.17 [expr {$n_bottom + 0.02}] y
    paint_box metal1 4.17 [expr {$n_bottom - 0.03}] 4.33 $vss_top
    via1 $track(VSS_EDGE) [expr {$vss_top - 0.13}]

    # METAL2 TRACKS
    # The foot is placed foot_drop below row 0, which keeps the thick-oxide
    # region of row 0 clear of the thin data devices (TGO.e).
    global foot_drop
    set join $foot_drop
    paint_box metal2 [expr {$track(WBL) - 0.10}] [expr {$prow - 0.10}] [expr {$track(WBL) + 0.10}] $join
    paint_box metal2 [expr {$track(WBLB) - 0.10}] [expr {$prow - 0.10}] [expr {$track(WBLB) + 0.10}] $join
    paint_box metal2 [expr {$track(VDDA) - 0.10}] [expr {$tie_top - 0.62}] [expr {$track(VDDA) + 0.10}] $join
    paint_box metal2 [expr {$track(VSS) - 0.10}] [expr {$bottom + 0.15}] [expr {$track(VSS) + 0.10}] $join
    paint_box metal2 [expr {$track(RBL) - 0.10}] [expr {$narrow_top + 0.12}] [expr {$track(RBL) + 0.10}] $join
    paint_box metal2 [expr {$track(VSS_EDGE) - 0.10}] [expr {$vss_top - 0.26}] [expr {$track(VSS_EDGE) + 0.10}] $join

    # Pins, labelled in the column
    global foot_pins
    set foot_pins [list \
        PCH_B 0 $pch_y 0.30 [expr {$pch_y + 0.26}] \
        WEN [expr {$en_left + 0.10}] $wen_y [expr {$en_left + 0.40}] [expr {$wen_y + 0.26}] \
        DB [expr {$dat_left - 0.40}] $db_y [expr {$dat_left - 0.10}] [expr {$db_y + 0.26}] \
        D [expr {$dat_right + 0.30}] $d_y [expr {$dat_right + 0.60}] [expr {$d_y + 0.26}] \
        SO [expr {$keep_left + 0.29}] [expr {$wide_bottom - 0.43}] [expr {$keep_left + 0.59}] [expr {$wide_bottom - 0.27}] \
        VDD 0 [expr {$vdd_top - 0.26}] 0.30 $vdd_top \
        VSS 0 [expr {$vss_top - 0.26}] 0.30 $vss_top]
    save cambra_column_foot
}

proc draw_column {} {
    global cell_width cell_height track wwl_bottom rwl_bottom foot_pins foot_drop tie_x
    load cambra_column
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            place cambra_bitcell XCELL$row 0 [expr {$row * $cell_height}]
        } else {
            place cambra_bitcell XCELL$row 0 [expr {$row * $cell_height}] v
        }
    }
    box 0 0 0 0
    getcell cambra_column_foot child 0 0 parent 0 [um -$foot_drop]
    identify XFOOT

    # PAIR BOUNDARIES
    # Each mirrored pair shares one n-well tie, centred on its VDDA rail, and
    # the rail meets the VDDA track there.
    for {set row 1} {$row < 16} {incr row 2} {
        set y [expr {$row * $cell_height}]
        paint_box hvnsd $tie_x [expr {$y - 0.21}] [expr {$tie_x + 0.30}] [expr {$y + 0.21}]
        paint_box hvnsc [expr {$tie_x + 0.07}] [expr {$y - 0.08}] [expr {$tie_x + 0.23}] [expr {$y + 0.08}]
        paint_box metal1 [expr {$tie_x + 0.02}] [expr {$y - 0.08}] [expr {$tie_x + 0.28}] [expr {$y + 0.08}]
        via1 $track(VDDA) $y
    }

    # PORTS
    # Each label sits on a patch of its own layer in this cell, so that it
    # names the net of the wire drawn below it.
    for {set row 0} {$row < 16} {incr row} {
        set base [expr {$row * $cell_height}]
        foreach {name bottom} [list WWL $wwl_bottom RWL $rwl_bottom] {
            if {$row % 2 == 0} {
                set y1 [expr {$base + $bottom}]
            } else {
                set y1 [expr {$base + $cell_height - $bottom - 0.26}]
            }
            paint_box metal1 0 $y1 0.30 [expr {$y1 + 0.26}]
            port_label $name$row metal1 0 $y1 0.30 [expr {$y1 + 0.26}]
        }
    }
    set top [expr {16 * $cell_height}]
    foreach name {WBL WBLB RBL VDDA} {
        set x1 [expr {$track($name) - 0.10}]
        paint_box metal2 $x1 [expr {$top - 0.40}] [expr {$x1 + 0.20}] $top
        port_label $name metal2 $x1 [expr {$top - 0.40}] [expr {$x1 + 0.20}] $top
    }
    foreach {name x1 y1 x2 y2} $foot_pins {
        set y1 [expr {$y1 - $foot_drop}]
        set y2 [expr {$y2 - $foot_drop}]
        paint_box metal1 $x1 $y1 $x2 $y2
        port_label $name metal1 $x1 $y1 $x2 $y2
    }
    save cambra_column
}

# A script error must stop Magic with a failure, not leave it at its prompt.
if {[catch {
    draw_bitcell
    draw_foot
    draw_column
    load cambra_column
    gds write cambra_column.gds
} message]} {
    puts stderr "cambra_column: $message"
    exit 1
}
quit -noprompt
