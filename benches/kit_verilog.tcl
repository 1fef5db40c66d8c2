# Icarus 13 stops on the kit's lone 'ifnone' lines, so the benches compile a copy of the kit's
# cell models without them, written into their own run folder.
proc kit_verilog_copy {kit_folder folder} {
    set channel [open [file join $kit_folder sg13g2_stdcell.v] r]
    set text [read $channel]
    close $channel
    set copy [file join $folder kit_cells.v]
    set channel [open $copy w]
    foreach line [split $text \n] {
        if {![regexp {^\s*ifnone\s*$} $line]} {
            puts $channel $line
        }
    }
    close $channel
    return $copy
}
