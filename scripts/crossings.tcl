#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config signoff/cambra.toml
set top build/crossings
if {[info exists env(CROSSINGS_OUT)]} { set top $env(CROSSINGS_OUT) }
set jobs 2
if {[info exists env(CROSSINGS_JOBS)]} { set jobs $env(CROSSINGS_JOBS) }

# POINTS
# One signoff sim call per line: corners, temperatures (C) and supplies (V), lists crossed
set crossings {
    ss    0    1.08
    ff    85   1.08
    sf,fs 0,85 1.08,1.32
}
# In retention VDD may sit anywhere in its range, so hold SNM also takes 1.32 V at ss and ff.
set retention {
    ss    0    1.08,1.32
    ff    85   1.08,1.32
    sf,fs 0,85 1.08,1.32
}

# BENCHES
# block, bench, points, own checks (a figure against a number or another figure of the run)
set benches {
    {bit cell}   hold_snm        retention {}
    {bit cell}   half_select_snm crossings {}
    {bit cell}   write_margin    crossings {}
    column       column_rw       crossings {bit_errors == 0}
    column       column_stack    crossings {stack_margin_v > 0}
    column       column_keeper   crossings {keeper_margin_v > 0}
    column       column_couple   crossings {couple_margin_v > 0}
    column       column_sense    crossings {}
    {column mux} column_mux      crossings {mux_errors == 0}
    decoder      decoder         crossings {select_errors == 0}
    control      ctrl            crossings {function_errors == 0 hold_margin_ns > 0 le_margin_ns > two_gates_ns}
}
set nominal {hold_snm half_select_snm write_margin}   ;# their rows need mismatch samples
if {[info exists env(CROSSINGS_BENCHES)]} {
    set chosen {}
    foreach {block bench points checks} $benches {
        if {$bench in $env(CROSSINGS_BENCHES)} {
            lappend chosen $block $bench $points $checks
        }
    }
    set benches $chosen
}

# The res and cap corners change only the kit's resistors and capacitors. One bench, and every
# bench whose netlists hold one of them, is run again at ss with res and cap at bcs.
set passive_bench column_rw
set passive_corner ss_bcs
set passive_point {ss_bcs 0 1.08}

# HELPERS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CPU seconds of the children that this process has waited for
proc child_cpu {} {
    set stat [read_text /proc/[pid]/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($::ticks)}]
}

proc quoted {cell} {
    if {[regexp {[",]} $cell]} {
        return "\"[string map {\" \"\"} $cell]\""
    }
    return $cell
}

proc rst_text {text} {
    return [string map {"\n" " " "*" "\\*" "`" "'" "|" "/"} $text]
}

proc csv_row {cells} {
    return [join [lmap cell $cells {quoted [rst_text $cell]}] ", "]
}

# RUNS
# signoff prints one line per point, "BENCH CORNER temp=T vdd=V: name=value, ..." or the reason
# the run failed, then one line per row it judged.

set ticks [exec getconf CLK_TCK]
file delete -force $top
file mkdir $top/runs $top/logs
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne ""}]
set wall_start [clock seconds]

proc simulate {bench configuration corners temps vdds} {
    set name [string map {, _} $corners]
    set command [list signoff sim $configuration $bench --corner $corners --at temp=$temps --at vdd=$vdds \
        -j $::jobs --out $::top/runs/$bench/$name]
    if {$bench in $::nominal} {
        lappend command --samples 0
    }
    set before [child_cpu]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    dict set ::cpu $bench [expr {[dict get $::cpu $bench] + [child_cpu] - $before}]
    write_text $::top/logs/$bench.$name.log $output\n
    puts "$bench $corners: exit $status"

    set found 0
    foreach line [split $output \n] {
        if {[regexp "^$bench (\\S+) temp=(\\S+) vdd=(\\S+)( mismatch)?: (.*)$" $line -> corner temp vdd - text]} {
            lappend ::runs [dict create bench $bench corner $corner temp [format %g $temp] vdd $vdd text $text]
            incr found
        } elseif {[string match "row *" $line]} {
            dict lappend ::rows $bench $line
        }
    }
    if {$status != 0 || $found == 0} {
        dict lappend ::call_failures $bench "signoff sim exited with $status, see $::top/logs/$bench.$name.log"
    }
}

set runs {}
set rows {}
set call_failures {}
set cpu {}
set own {}
foreach {block bench points checks} $benches {
    dict set own $bench $checks
    dict set cpu $bench 0.0
    foreach {corners temps vdds} [set $points] {
        simulate $bench $config $corners $temps $vdds
    }
}

# KIT PASSIVES

set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set passives {}
foreach library {resistors_mod.lib capacitors_mod.lib} {
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} [read_text $models/$library]] {
        lappend passives [string tolower $name]
    }
}
set holders {}
foreach bench [dict keys $own] {
    foreach path [glob -nocomplain $top/runs/$bench/*/spec/*/*/*.sp* $top/runs/$bench/*/netlists/*.spice] {
        if {[file tail $path] eq "header.spice"} continue
        foreach line [split [regsub -all {\n\s*\+} [read_text $path] " "] \n] {
            if {![regexp {^\s*[A-Za-z]} $line]} continue
            foreach token [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end] {
                if {[string first = $token] >= 0} break
                if {$token in $passives} {
                    dict lappend holders $bench $token
                }
            }
        }
    }
}

# The extra corner is the ss corner of the configuration with res and cap at bcs.
set corner_text {}
foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} [read_text signoff/cambra.limits.toml]] {
    if {[regexp -line {^name = "ss"$} $block]} {
        regsub -line {^name = .*$} $block "name = \"$passive_corner\"" block
        regsub -all -line {^(res|cap) = .*$} $block {\1 = "bcs"} corner_text
    }
}
write_text $top/passives.toml "include = \"$config\"\n\n[string trim $corner_text]\n"
set paired [lsort -unique [list $passive_bench {*}[dict keys $holders]]]
foreach bench $paired {
    if {[dict exists $own $bench]} {
        simulate $bench $top/passives.toml {*}$passive_point
    }
}
set wall [expr {[clock seconds] - $wall_start}]

# VERDICTS

proc crossing {run} {
    set corner [dict get $run corner]
    if {$corner eq $::passive_corner} {
        set corner "ss (res bcs, cap bcs)"
    }
    return "$corner, [dict get $run temp] C, [dict get $run vdd] V"
}

set judged {}
foreach run $runs {
    set bench [dict get $run bench]
    set text [dict get $run text]
    set figures {}
    set failures {}
    if {[regexp {^\w+=[^,]+(, \w+=[^,]+)*$} $text]} {
        foreach pair [split $text ,] {
            lassign [split [string trim $pair] =] name value
            dict set figures $name $value
        }
    } else {
        lappend failures $text
    }
    set checks [dict get $own $bench]
    foreach {name operator reference} $checks {
        if {![dict exists $figures $name]} continue
        set limit $reference
        if {[dict exists $figures $reference]} {
            set limit [dict get $figures $reference]
        } elseif {![string is double -strict $reference]} {
            lappend failures "$reference not printed, needed by $name $operator $reference"
            continue
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || !([expr "\$value $operator \$limit"])} {
            lappend failures "$name = $value misses $name $operator $reference"
        }
    }
    dict set run figures $figures
    dict set run failures $failures
    dict set run verdict [expr {[llength $failures] > 0 ? "fail" : [llength $checks] > 0 ? "pass" : "ran"}]
    lappend judged $run
}

# TABLES

set channel [open $top/crossings.csv w]
puts $channel "bench,crossing,corner,temp_c,vdd_v,verdict,figures,failure"
foreach run $judged {
    set figures {}
    dict for {name value} [dict get $run figures] {
        lappend figures "$name = $value"
    }
    set fields [list [dict get $run bench] [crossing $run] [dict get $run corner] [dict get $run temp] \
        [dict get $run vdd] [dict get $run verdict] [join $figures "; "] [join [dict get $run failures] "; "]]
    puts $channel [join [lmap field $fields {quoted $field}] ,]
}
close $channel

set failed 0
foreach run $judged {
    incr failed [expr {[dict get $run verdict] eq "fail"}]
}
set text "Written by scripts/crossings.tcl (make crossings) on commit $commit[expr {$dirty ? " with uncommitted changes" : ""}].\n"
append text [format "%d runs, %.0f CPU s, %d s wall, at most %d at once.\n\n" \
    [llength $judged] [tcl::mathop::+ 0 {*}[dict values $cpu]] $wall $jobs]
append text ".. csv-table::\n   :header: Bench, Runs, Pass, Fail, No check, CPU s\n\n"
foreach {block bench points checks} $benches {
    set counts [dict create runs 0 pass 0 fail 0 ran 0]
    foreach run $judged {
        if {[dict get $run bench] eq $bench} {
            dict incr counts runs
            dict incr counts [dict get $run verdict]
        }
    }
    append text "   [csv_row [list $bench {*}[dict values $counts] [format %.0f [dict get $cpu $bench]]]]\n"
}

foreach {block bench points checks} $benches {
    set title "$bench ($block)"
    append text "\n$title\n[string repeat ~ [string length $title]]\n\n"
    set names {}
    foreach run $judged {
        if {[dict get $run bench] eq $bench} {
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    if {[llength $checks] > 0} {
        append text "Checks: [join [lmap {name operator reference} $checks {list $name $operator $reference}] {; }].\n"
    } elseif {$bench in $nominal} {
        append text "Nominal runs (``--samples 0``), so signoff judges no row and the script has no check.\n"
    } else {
        append text "No row or bench check applies to these figures.\n"
    }
    foreach line [concat [expr {[dict exists $rows $bench] ? [dict get $rows $bench] : {}}] \
            [expr {[dict exists $call_failures $bench] ? [dict get $call_failures $bench] : {}}]] {
        append text "\n- [rst_text $line]\n"
    }
    append text "\n.. csv-table::\n   :header: [csv_row [list Crossing {*}$names Result]]\n\n"
    foreach run $judged {
        if {[dict get $run bench] ne $bench} continue
        set cells [list [crossing $run]]
        foreach name $names {
            lappend cells [expr {[dict exists $run figures $name] ? [dict get $run figures $name] : "not printed"}]
        }
        set result [dict get {pass pass fail fail ran "ran, no check"} [dict get $run verdict]]
        if {[llength [dict get $run failures]] > 0} {
            append result ": [join [dict get $run failures] {; }]"
        }
        append text "   [csv_row [list {*}$cells $result]]\n"
    }
}

append text \n
if {[dict size $holders] == 0} {
    append text "No bench netlist instantiates a kit resistor or capacitor ([join $passives {, }]),\
        so the res and cap corners cannot move a figure.\n"
} else {
    dict for {bench found} $holders {
        append text "$bench instantiates the kit passives [join [lsort -unique $found] {, }].\n"
    }
}
foreach bench $paired {
    set pair {}
    foreach run $judged {
        if {[dict get $run bench] eq $bench && [dict get $run corner] in {ss ss_bcs}
                && [dict get $run temp] == [lindex $passive_point 1] && [dict get $run vdd] == [lindex $passive_point 2]} {
            lappend pair $run
        }
    }
    if {[llength $pair] == 2} {
        lassign $pair first second
        set same [expr {[dict get $first figures] eq [dict get $second figures]}]
        append text "\n$bench at [crossing $first] and [crossing $second]: figures [expr {$same ? "identical" : "differ"}].\n"
    }
}
write_text $top/crossings.rst $text

# SUMMARY

foreach run $judged {
    if {[dict get $run verdict] eq "fail"} {
        puts "FAIL [dict get $run bench] [crossing $run]: [join [dict get $run failures] {; }]"
    }
}
dict for {bench lines} $call_failures {
    puts "FAIL $bench: [join $lines {; }]"
    incr failed
}
puts "crossings: [llength $judged] runs, $failed failed; tables in $top/crossings.rst and .csv"
exit [expr {$failed > 0}]
