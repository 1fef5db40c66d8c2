# Run by Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/cambra_colmux.tcl, with CAMBRA_LAYOUT_DIR naming the output folder.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out_dir [expr {[info exists env(CAMBRA_LAYOUT_DIR)] ? $env(CAMBRA_LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir
snap internal

# COLUMN MUX
# One bit under a column pair, 9.80 um wide. Bottom to top: the VDD rail,
# the PMOS strip in its n-well, the SEL and SELB rails, the NMOS strip and
# the VSS rail, which the top level lays on the foot's own VSS rail.
set width 9.80
set height 2.64

# Rails (y of the lower edge, all 0.26 um)
set vdd_bottom 0.00
set sel_bottom 0.94
set selb_bottom 1.44
set vss_bottom 2.38
set rail 0.26

# Strips (y of the lower edge, both 0.30 um, the devices' width)
set pmos_bottom 0.45
set nmos_bottom 1.89
set strip 0.30
set nwell_bottom 0.14
set nwell_top 1.32

# Contact columns (x centres). The SO pins sit under the SO pins of the
# two columns' feet (centre of the foot's SO pin, 1.77 um from the column's
# left edge). The SO1 column is 1.01 um from DO, so that the right-hand
# gates of the two strips stand 0.50 um apart and each can pass the other's
# rail to reach its own.
set so0_pin 1.77
set so1_pin [expr {$so0_pin + 4.90}]
set do_x 4.90
set so0_x [expr {$do_x - 0.51}]
set so1_x [expr {$do_x + 1.01}]
set tie_x 2.95

proc draw_colmux {} {
    global width height vdd_bottom sel_bottom selb_bottom vss_bottom rail
    global pmos_bottom nmos_bottom strip nwell_bottom nwell_top
    global so0_pin so1_pin do_x so0_x so1_x tie_x
    load cambra_colmux

    # STRIPS
    set left [expr {$so0_x - 0.15}]
    set right [expr {$so1_x + 0.15}]
    set pmos_top [expr {$pmos_bottom + $strip}]
    set nmos_top [expr {$nmos_bottom + $strip}]
    paint_box nwell 0 $nwell_bottom $width $nwell_top
    paint_box pdiff $left $pmos_bottom $right $pmos_top
    paint_box ndiff $left $nmos_bottom $right $nmos_top

    # GATES
    # The left gates of both strips share an x: the NMOS one (SELB) ends on
    # the SELB rail and the PMOS one (SEL) on the SEL rail below it. On the
    # right the NMOS gate (SEL) sits by DO and the PMOS gate (SELB) by SO1.
    set gate_left [expr {$so0_x + 0.19}]
    set nmos_right [expr {$do_x + 0.19}]
    set pmos_right [expr {$so1_x - 0.32}]
    set sel_pad [expr {$sel_bottom + $rail / 2 - 0.15}]
    set selb_pad [expr {$selb_bottom + $rail / 2 - 0.15}]
    set nmos_end [expr {$nmos_top + 0.18}]
    set pmos_end [expr {$pmos_bottom - 0.18}]
    foreach {x bottom top pad} [list \
            $gate_left $selb_pad $nmos_end $selb_pad \
            $gate_left $pmos_end [expr {$sel_pad + 0.30}] $sel_pad \
            $nmos_right $sel_pad $nmos_end $sel_pad \
            $pmos_right $pmos_end [expr {$selb_pad + 0.30}] $selb_pad] {
        paint_box poly $x $bottom [expr {$x + 0.13}] $top
        paint_box poly [expr {$x - 0.085}] $pad [expr {$x + 0.215}] [expr {$pad + 0.30}]
        contact pc [expr {$x - 0.015}] [expr {$pad + 0.07}] x
    }

    # RAILS
    foreach bottom [list $vdd_bottom $sel_bottom $selb_bottom $vss_bottom] {
        paint_box metal1 0 $bottom $width [expr {$bottom + $rail}]
    }

    # SOURCE AND DRAIN CONTACTS
    # Via1 stands on each contact.
    set pmos_centre [expr {$pmos_bottom + $strip / 2}]
    set nmos_centre [expr {$nmos_bottom + $strip / 2}]
    foreach x [list $so0_x $do_x $so1_x] {
        contact pdc [expr {$x - 0.08}] [expr {$pmos_centre - 0.08}] y
        contact ndc [expr {$x - 0.08}] [expr {$nmos_centre - 0.08}] y
        via1 $x $pmos_centre
        via1 $x $nmos_centre
    }

    # SENSE INPUTS AND OUTPUT
    # Each input drops from its pin to the PMOS row and jogs to its contacts
    # along both rows, so no input runs beside DO between the strips.
    foreach {pin x} [list $so0_pin $so0_x $so1_pin $so1_x] {
        set low [expr {min($pin, $x) - 0.10}]
        set high [expr {max($pin, $x) + 0.10}]
        paint_box metal2 [expr {$pin - 0.10}] [expr {$pmos_centre - 0.10}] [expr {$pin + 0.10}] $height
        paint_box metal2 $low [expr {$pmos_centre - 0.10}] $high [expr {$pmos_centre + 0.10}]
        paint_box metal2 $low [expr {$nmos_centre - 0.10}] $high [expr {$nmos_centre + 0.10}]
    }
    paint_box metal2 [expr {$do_x - 0.10}] 0 [expr {$do_x + 0.10}] [expr {$nmos_centre + 0.10}]

    # WELL AND SUBSTRATE TIES
    set tie_left [expr {$tie_x - 0.35}]
    set tie_right [expr {$tie_x + 0.35}]
    paint_box nsd $tie_left $pmos_bottom $tie_right $pmos_top
    contact nsc [expr {$tie_x - 0.08}] [expr {$pmos_centre - 0.08}] y
    paint_box metal1 [expr {$tie_x - 0.08}] [expr {$vdd_bottom + $rail - 0.02}] [expr {$tie_x + 0.08}] [expr {$pmos_centre + 0.08}]
    paint_box psd $tie_left $nmos_bottom $tie_right $nmos_top
    contact psc [expr {$tie_x - 0.08}] [expr {$nmos_centre - 0.08}] y
    paint_box metal1 [expr {$tie_x - 0.08}] [expr {$nmos_centre - 0.08}] [expr {$tie_x + 0.08}] [expr {$vss_bottom + 0.02}]

    # PORTS
    port_label SO0 metal2 [expr {$so0_pin - 0.10}] [expr {$height - 0.40}] [expr {$so0_pin + 0.10}] $height
    port_label SO1 metal2 [expr {$so1_pin - 0.10}] [expr {$height - 0.40}] [expr {$so1_pin + 0.10}] $height
    port_label SEL metal1 0 $sel_bottom 0.30 [expr {$sel_bottom + $rail}]
    port_label SELB metal1 0 $selb_bottom 0.30 [expr {$selb_bottom + $rail}]
    port_label DO metal2 [expr {$do_x - 0.10}] 0 [expr {$do_x + 0.10}] 0.40
    port_label VDD metal1 0 $vdd_bottom 0.30 [expr {$vdd_bottom + $rail}]
    port_label VSS metal1 0 $vss_bottom 0.30 [expr {$vss_bottom + $rail}]
    save cambra_colmux
}

# A script error must stop Magic with a failure, not leave it at its prompt.
if {[catch {
    draw_colmux
    load cambra_colmux
    gds write cambra_colmux.gds
} message]} {
    puts stderr "cambra_colmux: $message"
    exit 1
}
quit -noprompt
