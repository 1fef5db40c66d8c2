package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases kit_rules]
set script [file join $root scripts kit_rules.tcl]

# A copy of the script can be tested in place of the real one.
if {[info exists env(KIT_RULES_SCRIPT)]} {
    set script $env(KIT_RULES_SCRIPT)
}
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

source [file join $here gds_writer.tcl]
set scratch [makeDirectory kit_rules]

# HELPERS

proc case_stream {name} {
    global cases scratch
    return [gds::write [file join $cases $name.txt] [file join $scratch $name.gds]]
}

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc spill {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Exit status, standard output and standard error of one run
proc run_rules {args} {
    global script scratch
    set out [file join $scratch run.out]
    set err [file join $scratch run.err]
    set status 0
    if {[catch {exec tclsh $script {*}$args > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status $code
    }
    return [dict create status $status output [slurp $out] errors [string trimright [slurp $err] \n]]
}

proc run_case {name args} {
    return [run_rules [case_stream $name] {*}$args]
}

proc figure {run name} {
    if {[regexp -line "^kit_rules\\.$name = (\\S+)\$" [dict get $run output] -> value]} {
        return $value
    }
    return missing
}

proc within {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Status, figures other than "none", and the verdict
proc summary {run} {
    set found {}
    foreach line [split [string trim [dict get $run output]] \n] {
        if {[regexp {^kit_rules\.(\S+) = (\S+)$} $line -> name value] && $value ne "none"} {
            lappend found $name $value
        }
    }
    return [list [dict get $run status] {*}$found]
}

# Status, output, and whether stderr is one line naming the tool
proc failure {run} {
    set errors [dict get $run errors]
    return [list [dict get $run status] [dict get $run output] \
        [expr {[llength [split $errors \n]] == 1 && [string match "kit_rules: *" $errors]}]]
}

# Offset of the first record of a type in a stream
proc record_offset {data type} {
    set position 0
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucu length found
        if {$found == $type} {
            return $position
        }
        incr position $length
    }
    error "no record of type $type"
}

# Radius of the circle through three points
proc circumradius {ax ay bx by cx cy} {
    set d [expr {2.0 * ($ax * ($by - $cy) + $bx * ($cy - $ay) + $cx * ($ay - $by))}]
    set ux [expr {(($ax**2 + $ay**2) * ($by - $cy) + ($bx**2 + $by**2) * ($cy - $ay) + ($cx**2 + $cy**2) * ($ay - $by)) / $d}]
    set uy [expr {(($ax**2 + $ay**2) * ($cx - $bx) + ($bx**2 + $by**2) * ($ax - $cx) + ($cx**2 + $cy**2) * ($bx - $ax)) / $d}]
    return [expr {hypot($ux - $ax, $uy - $ay)}]
}

set xy_record 16

# OUTPUT FORM

test kit-form-1 {every figure is printed once, in order, then the verdict} -body {
    set lines [split [string trim [dict get [run_case hier_flat] output]] \n]
    set names {}
    foreach line $lines {
        if {![regexp {^kit_rules\.(\w+) = (none|inf|\d+\.\d{3}|\d+)$} $line -> name]} {
            return "unexpected line: $line"
        }
        lappend names $name
    }
    expr {$names eq [list lu_b_um \
        metal1_wide_space_um metal2_wide_space_um metal3_wide_space_um metal4_wide_space_um metal5_wide_space_um \
        metal1_10um_space_um metal2_10um_space_um metal3_10um_space_um metal4_10um_space_um metal5_10um_space_um \
        topmetal2_wide_space_um violations]}
} -result 1

# LU.b

test kit-lub-1 {an N+ corner 19.9 um from the tie passes} -body {
    summary [run_case lub_inside]
} -result {0 lu_b_um 19.900 violations 0}

test kit-lub-2 {an N+ corner 20.1 um from the tie fails} -body {
    summary [run_case lub_outside]
} -result {1 lu_b_um 20.100 violations 1}

test kit-lub-3 {an N+ corner exactly 20 um from the tie passes} -body {
    summary [run_case lub_at_limit]
} -result {0 lu_b_um 20.000 violations 0}

test kit-lub-4 {the farthest point can lie between two ties on an edge} -body {
    within [figure [run_case lub_bisector] lu_b_um] [expr {sqrt(137.0)}] 0.001
} -result 1

test kit-lub-5 {a distance level along a midline between tie bars is found} -body {
    summary [run_case lub_level]
} -result {0 lu_b_um 10.250 violations 0}

test kit-lub-6 {the farthest point can be inside, equally far from three ties} -body {
    within [figure [run_case lub_vertex] lu_b_um] [circumradius 1 1 19 1.5 2.1 18.7] 0.001
} -result 1

test kit-lub-7 {N+ inside NWell is not counted} -body {
    summary [run_case lub_nwell]
} -result {0 lu_b_um 5.000 violations 0}

test kit-lub-8 {Activ under pSD is a tie and not N+} -body {
    summary [run_case lub_psd]
} -result {0 lu_b_um 2.500 violations 0}

test kit-lub-9 {a tie inside NWell is not a tie} -body {
    summary [run_case lub_tie_nwell]
} -result {0 lu_b_um 11.000 violations 0}

test kit-lub-10 {N+ without any tie fails} -body {
    summary [run_case lub_no_tie]
} -result {1 lu_b_um inf violations 1}

test kit-lub-11 {Activ under nSD:block or PWell:block is not N+ in PWell} -body {
    summary [run_case lub_blocks]
} -result {0 lu_b_um 5.000 violations 0}

test kit-lub-12 {a layout with ties and no N+ has no LU.b figure} -body {
    list [summary [run_case lub_only_ties]] [figure [run_case lub_only_ties] lu_b_um]
} -result {{0 violations 0} none}

# WIDE SPACING

test kit-space-1 {0.219 um beside a 0.31 um Metal1 line over 1.2 um fails} -body {
    summary [run_case m1_wide_below]
} -result {1 metal1_wide_space_um 0.219 violations 1}

test kit-space-2 {0.221 um beside a 0.31 um Metal1 line over 1.2 um passes} -body {
    summary [run_case m1_wide_above]
} -result {0 metal1_wide_space_um 0.221 violations 0}

test kit-space-3 {exactly 0.22 um beside a wide Metal1 line passes} -body {
    summary [run_case m1_wide_at_limit]
} -result {0 metal1_wide_space_um 0.220 violations 0}

test kit-space-4 {a 0.9 um run is too short for the rule} -body {
    summary [run_case m1_short_run]
} -result {0 violations 0}

test kit-space-5 {a run of exactly 1 um is too short for the rule} -body {
    summary [run_case m1_run_at_limit]
} -result {0 violations 0}

test kit-space-6 {a 0.29 um Metal1 line is not wide} -body {
    summary [run_case m1_narrow]
} -result {0 violations 0}

test kit-space-7 {the run counts only along the wide part of a line} -body {
    summary [run_case m1_partial_wide]
} -result {0 violations 0}

test kit-space-8 {two abutting rectangles make one wide line} -body {
    summary [run_case m1_abutting]
} -result {1 metal1_wide_space_um 0.200 violations 1}

test kit-space-9 {two wide lines facing each other are one place} -body {
    summary [run_case m1_both_wide]
} -result {1 metal1_wide_space_um 0.200 violations 1}

test kit-space-10 {a notch between two wide arms of one shape counts} -body {
    summary [run_case m1_notch]
} -result {1 metal1_wide_space_um 0.200 violations 1}

test kit-space-11 {0.239 um beside a 0.40 um Metal2 line fails} -body {
    summary [run_case m2_wide_below]
} -result {1 metal2_wide_space_um 0.239 violations 1}

test kit-space-12 {0.241 um beside a 0.40 um Metal2 line passes} -body {
    summary [run_case m2_wide_above]
} -result {0 metal2_wide_space_um 0.241 violations 0}

test kit-space-13 {a Metal2 line exactly 0.39 um wide is not wide} -body {
    summary [run_case m2_at_width]
} -result {0 violations 0}

test kit-space-14 {Metal3, Metal4 and Metal5 are read from their own layers} -body {
    summary [run_case m345]
} -result {1 metal3_wide_space_um 0.230 metal4_wide_space_um 0.250 metal5_wide_space_um 0.235 violations 2}

test kit-space-15 {0.55 um beside a 10.5 um plate over 12 um fails the 0.6 um rule} -body {
    summary [run_case m1_10um]
} -result {1 metal1_wide_space_um 0.550 metal1_10um_space_um 0.550 violations 1}

test kit-space-16 {a plate exactly 10 um wide is under the 0.6 um rule} -body {
    summary [run_case m1_10um_narrow]
} -result {0 metal1_wide_space_um 0.550 violations 0}

test kit-space-17 {a 9.5 um run is too short for the 0.6 um rule} -body {
    summary [run_case m1_10um_short_run]
} -result {0 metal1_wide_space_um 0.550 violations 0}

test kit-space-18 {4.5 um beside a 5.5 um TopMetal2 line over 60 um fails} -body {
    summary [run_case tm2_wide]
} -result {1 topmetal2_wide_space_um 4.500 violations 1}

test kit-space-19 {a 40 um TopMetal2 run is too short for the rule} -body {
    summary [run_case tm2_short_run]
} -result {0 violations 0}

test kit-space-20 {a TopMetal2 line exactly 5 um wide is not wide} -body {
    summary [run_case tm2_narrow]
} -result {0 violations 0}

test kit-space-21 {a wide TopMetal2 line inside IND is not checked} -body {
    summary [run_case tm2_inductor]
} -result {0 violations 0}

test kit-space-22 {a Metal1 path with a bend is read like rectangles} -body {
    summary [run_case path_metal1]
} -result {1 metal1_wide_space_um 0.200 violations 1}

# HIERARCHY

test kit-hier-1 {a reflected placement turned by 90 degrees gives the flat figures} -body {
    expr {[dict get [run_case hier_placed] output] eq [dict get [run_case hier_flat] output]}
} -result 1

test kit-hier-2 {two levels of turned and reflected placements give the flat figures} -body {
    expr {[dict get [run_case hier_stacked] output] eq [dict get [run_case hier_flat] output]}
} -result 1

test kit-hier-3 {nested placements land where their transforms put them} -body {
    set run [run_case hier_nested]
    list [dict get $run status] [within [figure $run lu_b_um] [expr {sqrt(580.0)}] 0.001] [figure $run violations]
} -result {1 1 1}

test kit-hier-4 {an array reference turned by 90 degrees places every element} -body {
    within [figure [run_case hier_array] lu_b_um] [expr {sqrt(377.0)}] 0.001
} -result 1

test kit-hier-5 {a 0.5 nm database unit gives the same figures} -body {
    expr {[dict get [run_case units_half_nm] output] eq [dict get [run_case hier_flat] output]}
} -result 1

test kit-hier-6 {two unplaced cells need a named top cell} -body {
    set run [run_case two_tops]
    list {*}[failure $run] [string match "*ambiguous top cell*" [dict get $run errors]]
} -result {1 {} 1 1}

test kit-hier-7 {a named top cell is checked alone} -body {
    summary [run_case two_tops RIGHT]
} -result {0 lu_b_um 8.000 violations 0}

test kit-hier-8 {a 45 degree placement of a cell without checked layers is ignored} -body {
    summary [run_case angled_unchecked]
} -result {0 lu_b_um 5.000 violations 0}

test kit-hier-9 {a 45 degree shape and a label on other layers are ignored} -body {
    summary [run_case nonmanhattan_poly]
} -result {0 lu_b_um 5.000 violations 0}

# FAILURES

test kit-fail-1 {a missing file fails} -body {
    failure [run_rules [file join $scratch absent.gds]]
} -result {1 {} 1}

test kit-fail-2 {an empty file fails} -body {
    failure [run_rules [spill [file join $scratch empty.gds] ""]]
} -result {1 {} 1}

test kit-fail-3 {a text file is not a stream} -body {
    failure [run_rules [file join $cases lub_inside.txt]]
} -result {1 {} 1}

test kit-fail-4 {a stream cut inside a record fails} -body {
    set data [slurp [case_stream lub_inside]]
    set cut [expr {[record_offset $data $xy_record] + 10}]
    failure [run_rules [spill [file join $scratch cut.gds] [string range $data 0 $cut-1]]]
} -result {1 {} 1}

test kit-fail-5 {a stream without ENDLIB fails} -body {
    set data [slurp [case_stream lub_inside]]
    set run [run_rules [spill [file join $scratch open.gds] [string range $data 0 end-4]]]
    list {*}[failure $run] [string match "*before ENDLIB*" [dict get $run errors]]
} -result {1 {} 1 1}

test kit-fail-6 {a record of unknown type fails} -body {
    set data [slurp [case_stream lub_inside]]
    set at [expr {[record_offset $data $xy_record] + 2}]
    set data [string replace $data $at $at \x7f]
    failure [run_rules [spill [file join $scratch type.gds] $data]]
} -result {1 {} 1}

test kit-fail-7 {a record with a wrong data type fails} -body {
    set data [slurp [case_stream lub_inside]]
    set at [expr {[record_offset $data $xy_record] + 3}]
    set data [string replace $data $at $at \x02]
    set run [run_rules [spill [file join $scratch kind.gds] $data]]
    list {*}[failure $run] [string match "*garbled XY record*" [dict get $run errors]]
} -result {1 {} 1 1}

test kit-fail-8 {a record with an odd length fails} -body {
    set data [slurp [case_stream lub_inside]]
    set at [expr {[record_offset $data $xy_record] + 1}]
    binary scan $data @${at}cu length
    set data [string replace $data $at $at [binary format c [expr {$length + 1}]]]
    failure [run_rules [spill [file join $scratch length.gds] $data]]
} -result {1 {} 1}

test kit-fail-9 {a 45 degree Activ edge fails} -body {
    set run [run_case nonmanhattan_activ]
    list {*}[failure $run] [string match "*Activ*not Manhattan*" [dict get $run errors]]
} -result {1 {} 1 1}

test kit-fail-10 {an unknown top cell fails} -body {
    set run [run_case lub_inside nokit_top]
    list {*}[failure $run] [string match "*unknown top cell nokit_top*" [dict get $run errors]]
} -result {1 {} 1 1}

test kit-fail-11 {a magnified placement fails} -body {
    failure [run_case magnified]
} -result {1 {} 1}

test kit-fail-12 {a placement at 45 degrees fails} -body {
    failure [run_case angled]
} -result {1 {} 1}

test kit-fail-13 {a layout without Activ fails} -body {
    set run [run_case no_activ]
    list {*}[failure $run] [string match "*no Activ*" [dict get $run errors]]
} -result {1 {} 1 1}

# SPEED

test kit-speed-1 {a 12 x 50 um array of a few thousand rectangles takes seconds} -body {
    set path [case_stream array_12x50]
    set start [clock milliseconds]
    set run [run_rules $path]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list [summary $run] [expr {$seconds < 5.0}]
} -result {{0 lu_b_um 0.919 metal1_wide_space_um 50.900 metal2_wide_space_um 0.250 metal3_wide_space_um 0.400 violations 0} 1}

cleanupTests
