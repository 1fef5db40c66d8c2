package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# A copy of the library can be tested in place of the real one.
if {[info exists env(WRITE_MARGIN_LIBRARY)]} {
    source $env(WRITE_MARGIN_LIBRARY)
} else {
    source [file join $root benches write_margin_lib.tcl]
}

# HELPERS

proc clamp {value limit} {
    return [expr {max(-$limit, min($limit, $value))}]
}

# Points {S Q QB WBL WBLB} of an ideal cell under the bench's sweep. The cell
# flips when WBL reaches write0 and when WBLB reaches write1, and Q - QB moves
# linearly in S over a window of the given width around each flip, so linear
# interpolation between samples lands on the flip voltage exactly.
proc sweep_points {vdd per_segment write0 write1 {width 0.01}} {
    set flip0 [expr {2.0 - double($write0) / $vdd}]
    set flip1 [expr {4.0 - double($write1) / $vdd}]
    set points {}
    for {set k 0} {$k <= 4 * $per_segment} {incr k} {
        set s [expr {double($k) / $per_segment}]
        set wbl [expr {$vdd * min(1.0, abs($s - 2.0))}]
        set wblb [expr {$vdd * max(0.0, min(1.0, min($s, 4.0 - $s)))}]
        if {$s < 2.5} {
            set split [clamp [expr {$vdd * ($flip0 - $s) / $width}] $vdd]
        } else {
            set split [clamp [expr {$vdd * ($s - $flip1) / $width}] $vdd]
        }
        lappend points [list $s [expr {($vdd + $split) / 2.0}] [expr {($vdd - $split) / 2.0}] $wbl $wblb]
    }
    return $points
}

# Q and QB of the points from index first to last, for a given Q - QB
proc set_split {points first last vdd split} {
    for {set k $first} {$k <= $last} {incr k} {
        lset points $k 1 [expr {($vdd + $split) / 2.0}]
        lset points $k 2 [expr {($vdd - $split) / 2.0}]
    }
    return $points
}

# File lines in the ngspice wrdata layout of the bench
proc data_lines {points} {
    set lines [list [format " %-19s %-19s %-19s %-19s %-19s %-19s" v-sweep v(s) v(q) v(qb) v(wbl) v(wblb)]]
    foreach point $points {
        set line ""
        foreach value [linsert $point 0 [lindex $point 0]] {
            append line [format "% .12e " $value]
        }
        lappend lines $line
    }
    return $lines
}

proc write_lines {name lines} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Field of one data line replaced by other text
proc replace_field {lines index field text} {
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    return [lreplace $lines $index $index [join [lreplace $fields $field $field $text] "  "]]
}

proc measure_file {path per_segment vdd} {
    return [write_margin::measure [write_margin::read_sweep $path $per_segment] $per_segment $vdd]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# KNOWN FLIP POINTS

test write_margin-flip-1 {flips between samples of the bench's own sweep are placed to the microvolt} -body {
    set path [write_lines wm_known.data [data_lines [sweep_points 1.2 500 0.4130 0.2870]]]
    set result [measure_file $path 500 1.2]
    list [within [dict get $result write0] 0.4130 1e-6] [within [dict get $result write1] 0.2870 1e-6] \
        [within [dict get $result margin] 0.2870 1e-6]
} -result {1 1 1}

test write_margin-flip-2 {on a coarse sweep the flips fall a third and two thirds into a 60 mV step} -body {
    set path [write_lines wm_coarse.data [data_lines [sweep_points 1.2 20 0.500 0.340 0.1]]]
    set result [measure_file $path 20 1.2]
    list [within [dict get $result write0] 0.500 1e-6] [within [dict get $result write1] 0.340 1e-6]
} -result {1 1}

test write_margin-flip-3 {the flip voltage follows the supply of the sweep} -body {
    set path [write_lines wm_ss.data [data_lines [sweep_points 1.08 500 0.2496 0.2511]]]
    set result [measure_file $path 500 1.08]
    list [within [dict get $result write0] 0.2496 1e-6] [within [dict get $result write1] 0.2511 1e-6]
} -result {1 1}

test write_margin-flip-10 {a flip that lands on a sample is found} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 500 849 1.2 1.2]
    set points [set_split [set_split $points 850 850 1.2 0.0] 851 1000 1.2 -1.2]
    within [dict get [write_margin::measure $points 500 1.2] write0] 0.360 1e-9
} -result 1

test write_margin-flip-11 {a flip through several zero samples is placed in their middle} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 500 849 1.2 1.2]
    set points [set_split [set_split $points 850 852 1.2 0.0] 853 1000 1.2 -1.2]
    within [dict get [write_margin::measure $points 500 1.2] write0] 0.3576 1e-9
} -result 1

test write_margin-flip-12 {a touch of zero without a sign change is no flip} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 700 700 1.2 0.0]
    within [dict get [write_margin::measure $points 500 1.2] write0] 0.4130 1e-6
} -result 1

# UNEQUAL DIRECTIONS

test write_margin-unequal-1 {a weaker write 0 sets the margin} -body {
    set result [write_margin::measure [sweep_points 1.2 500 0.300 0.450] 500 1.2]
    list [within [dict get $result margin] 0.300 1e-6] \
        [within [dict get $result write0] 0.300 1e-6] [within [dict get $result write1] 0.450 1e-6]
} -result {1 1 1}

test write_margin-unequal-2 {a weaker write 1 sets the margin} -body {
    set result [write_margin::measure [sweep_points 1.2 500 0.450 0.300] 500 1.2]
    list [within [dict get $result margin] 0.300 1e-6] \
        [within [dict get $result write0] 0.450 1e-6] [within [dict get $result write1] 0.300 1e-6]
} -result {1 1 1}

# DAMAGED FILES

set good [data_lines [sweep_points 1.2 500 0.4130 0.2870]]

test write_margin-read-1 {a missing file fails} -body {
    write_margin::read_sweep [file join [temporaryDirectory] wm_absent.data] 500
} -returnCodes error -match glob -result {ngspice wrote no *}

test write_margin-read-2 {an empty file fails} -body {
    write_margin::read_sweep [write_lines wm_empty.data {}] 500
} -returnCodes error -match glob -result {*has header "", expected*}

test write_margin-read-3 {a sweep that stopped early fails} -body {
    write_margin::read_sweep [write_lines wm_short.data [lrange $good 0 end-100]] 500
} -returnCodes error -match glob -result {*has 1901 points, expected 2001}

test write_margin-read-4 {a last line cut short fails} -body {
    set line [join [lrange [regexp -all -inline {\S+} [lindex $good end]] 0 2] "  "]
    write_margin::read_sweep [write_lines wm_cut.data [lreplace $good end end $line]] 500
} -returnCodes error -match glob -result {*point 2000 has 3 fields, expected 6}

test write_margin-read-5 {a nan fails} -body {
    write_margin::read_sweep [write_lines wm_nan.data [replace_field $good 901 2 nan]] 500
} -returnCodes error -match glob -result {*point 900: "nan" is not a number}

test write_margin-read-6 {text in place of a number fails} -body {
    write_margin::read_sweep [write_lines wm_text.data [replace_field $good 1500 4 overflow]] 500
} -returnCodes error -match glob -result {*point 1499: "overflow" is not a number}

test write_margin-read-7 {an infinite value fails} -body {
    write_margin::read_sweep [write_lines wm_inf.data [replace_field $good 12 5 1e999]] 500
} -returnCodes error -match glob -result {*not a finite number}

test write_margin-read-8 {a file without the WBLB column fails} -body {
    set lines {}
    foreach line $good {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 4] "  "]
    }
    write_margin::read_sweep [write_lines wm_five.data $lines] 500
} -returnCodes error -match glob -result {*has header "v-sweep  v(s)  v(q)  v(qb)  v(wbl)", expected*}

test write_margin-read-9 {one line with an extra column fails} -body {
    write_margin::read_sweep [write_lines wm_seven.data [lreplace $good 40 40 "[lindex $good 40] 0.0"]] 500
} -returnCodes error -match glob -result {*point 39 has 7 fields, expected 6}

test write_margin-read-10 {bitline columns in the other order fail} -body {
    set lines [lreplace $good 0 0 [string map {v(wbl) v(wblb) v(wblb) v(wbl)} [lindex $good 0]]]
    write_margin::read_sweep [write_lines wm_order.data $lines] 500
} -returnCodes error -match glob -result {*has header*expected*}

test write_margin-read-11 {a sweep of another step fails} -body {
    write_margin::read_sweep [write_lines wm_step.data [data_lines [sweep_points 1.2 400 0.4130 0.2870]]] 500
} -returnCodes error -match glob -result {*has 1601 points, expected 2001}

test write_margin-read-12 {a sweep off the expected S values fails} -body {
    set points [sweep_points 1.2 500 0.4130 0.2870]
    lset points 700 0 [expr {[lindex $points 700 0] + 1e-3}]
    write_margin::read_sweep [write_lines wm_offset.data [data_lines $points]] 500
} -returnCodes error -match glob -result {*point 700 is at S = 1.401, expected 1.4*}

# SWEEPS WITHOUT A CLEAN FLIP

test write_margin-flip-4 {a cell that never writes 0 fails} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 500 1250 1.2 1.2]
    write_margin::measure $points 500 1.2
} -returnCodes error -match glob -result {at S = 2 the cell is not in the state expected (Q = 0 written)*}

test write_margin-flip-5 {a cell that never writes 1 fails} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 1250 2000 1.2 -1.2]
    write_margin::measure $points 500 1.2
} -returnCodes error -match glob -result {at S = 4 the cell is not in the state expected (Q = 1 written)*}

test write_margin-flip-6 {a segment without a flip fails in the flip search itself} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 500 1000 1.2 1.2]
    write_margin::flip $points 500 1 2 wbl "writing 0"
} -returnCodes error -result {the cell never flips while WBL falls to 0 (writing 0)}

test write_margin-flip-7 {a cell that flips back and again fails} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 850 860 1.2 1.0]
    write_margin::measure $points 500 1.2
} -returnCodes error -result {the cell flips 3 times while WBL falls (writing 0)}

test write_margin-flip-8 {a flip while a bitline rises fails} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 1100 1200 1.2 1.2]
    write_margin::measure $points 500 1.2
} -returnCodes error -match glob -result {the cell changes state while a bitline rises (S = *)}

test write_margin-flip-9 {a cell that never settles fails} -body {
    set points [set_split [sweep_points 1.2 500 0.4130 0.2870] 0 2000 1.2 0.1]
    write_margin::measure $points 500 1.2
} -returnCodes error -match glob -result {at S = 0 the cell is not in the state expected (Q = 1 forced)*}

cleanupTests
