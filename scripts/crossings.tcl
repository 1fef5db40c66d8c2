#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config signoff/cambra.toml
set top build/crossings
set parallel 2
if {[info exists env(CROSSINGS_JOBS)]} { set parallel $env(CROSSINGS_JOBS) }

# the commit whose netlists the runs read, taken before the first run
set commit [string trim [exec git rev-parse --short HEAD]]

# BLOCKS AND THEIR SHORTEST BENCHES
set blocks {
    {bit cell}    {hold_snm half_select_snm write_margin}
    column        {column_rw column_stack column_keeper column_couple column_sense}
    {column mux}  {column_mux}
    decoder       {decoder}
    control       {ctrl}
}
set nominal_only {hold_snm half_select_snm write_margin}

# CROSSINGS
# process, temperature (C), VDD (V)
set crossings {
    ss 0  1.08
    ff 85 1.08
    sf 0  1.08
    sf 0  1.32
    sf 85 1.08
    sf 85 1.32
    fs 0  1.08
    fs 0  1.32
    fs 85 1.08
    fs 85 1.32
}

# Retention holds VDD anywhere in its range, so hold SNM also takes the high end where the list
# above has only the low one.
set retention_bench hold_snm
set retention_crossings {
    ff 85 1.32
    ss 0  1.32
}

# Passives against transistors: each process with the other end of the res and cap corners.
set passive_swaps {
    ss bcs
    ff wcs
}
set passive_pair_bench column_rw

# BENCH CHECKS
# A figure against a constant, or against another figure of the same run.
set own_checks {
    bit_errors      {== 0}
    mux_errors      {== 0}
    select_errors   {== 0}
    function_errors {== 0}
    keeper_margin_v {> 0}
    couple_margin_v {> 0}
    stack_margin_v  {> 0}
    hold_margin_ns  {> 0}
    le_margin_ns    {> two_gates_ns}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# TOML READING
# Enough of TOML for the configuration: tables, arrays of tables, strings, numbers, booleans,
# one-line arrays and inline tables. Anything else stops the script.

proc strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

proc split_top {text separator} {
    set parts {}
    set depth 0
    set quoted 0
    set start 0
    for {set i 0} {$i < [string length $text]} {incr i} {
        set char [string index $text $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted} {
            if {$char in {[ \{}} {
                incr depth
            } elseif {$char in {] \}}} {
                incr depth -1
            } elseif {$char eq $separator && $depth == 0} {
                lappend parts [string range $text $start [expr {$i - 1}]]
                set start [expr {$i + 1}]
            }
        }
    }
    if {$depth != 0 || $quoted} {
        error "unbalanced value: $text"
    }
    lappend parts [string range $text $start end]
    return $parts
}

proc toml_value {text} {
    set text [string trim $text]
    switch -- [string index $text 0] {
        "\"" {
            if {[string index $text end] ne "\""} {
                error "unterminated string: $text"
            }
            return [string range $text 1 end-1]
        }
        "\[" {
            set items {}
            foreach part [split_top [string range $text 1 end-1] ","] {
                if {[string trim $part] ne ""} {
                    lappend items [toml_value $part]
                }
            }
            return $items
        }
        "\{" {
            set table {}
            foreach part [split_top [string range $text 1 end-1] ","] {
                if {[string trim $part] eq ""} continue
                set pair [split_top $part "="]
                if {[llength $pair] != 2} {
                    error "bad inline table entry: $part"
                }
                dict set table [string trim [lindex $pair 0]] [toml_value [lindex $pair 1]]
            }
            return $table
        }
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    error "value not understood: $text"
}

# Returns a list of {kind table} pairs, kind being the table header, and follows includes.
proc read_config {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    set tables {}
    set kind ""
    set current {}
    set includes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            lappend tables [list $kind $current]
            set kind $name
            set current {}
            continue
        }
        set pair [split_top $line "="]
        if {[llength $pair] < 2} {
            fail "$path:$number: not a key and value"
        }
        set key [string trim [lindex $pair 0]]
        set text [join [lrange $pair 1 end] "="]
        if {[catch {toml_value $text} value]} {
            fail "$path:$number: $value"
        }
        if {$kind eq "" && $key eq "include"} {
            lappend includes {*}$value
        } else {
            dict set current $key $value
        }
    }
    lappend tables [list $kind $current]
    foreach include $includes {
        lappend tables {*}[read_config $include]
    }
    return $tables
}

# ROWS AND CORNERS

set spec_rows {}
set corner_table {}
foreach entry [read_config $config] {
    lassign $entry kind table
    if {$kind eq "spec"} {
        lappend spec_rows $table
    } elseif {$kind eq "corner"} {
        dict set corner_table [dict get $table name] $table
    }
}
foreach process {ss ff sf fs} {
    if {![dict exists $corner_table $process]} {
        fail "no corner named $process in $config"
    }
}

proc number_in {value values} {
    foreach candidate $values {
        if {[string is double -strict $candidate] && abs($candidate - $value) < 1e-9} {
            return 1
        }
    }
    return 0
}

# A row applies where the crossing's process is one of its corners' and the crossing has every
# value that the row's at fixes.
proc rows_for {figure point} {
    set found {}
    foreach row $::spec_rows {
        if {[dict get $row figure] ne $figure} continue
        if {[dict exists $row corners]} {
            set processes {}
            foreach corner [dict get $row corners] {
                if {[dict exists $::corner_table $corner]} {
                    lappend processes [dict get $::corner_table $corner process]
                }
            }
            if {[dict get $point process] ni $processes} continue
        }
        set applies 1
        if {[dict exists $row at]} {
            dict for {key values} [dict get $row at] {
                if {![dict exists $point $key] || ![number_in [dict get $point $key] $values]} {
                    set applies 0
                }
            }
        }
        if {$applies} {
            lappend found $row
        }
    }
    return $found
}

# RUN LIST

file delete -force $top
file mkdir $top/runs $top/logs

proc label {process temp vdd {suffix ""}} {
    return "${process}${suffix}_${temp}C_${vdd}V"
}

set runs {}
proc add_run {block bench process corner temp vdd {config_path ""} {note ""}} {
    if {$config_path eq ""} {
        set config_path $::config
    }
    set suffix [expr {$corner eq $process ? "" : "_[string range $corner [string length $process]+1 end]"}]
    set name [label $process $temp $vdd $suffix]
    set arguments [list $config_path $bench --corner $corner --at temp=$temp --at vdd=$vdd \
        -j 1 --out $::top/runs/$bench/$name]
    if {$bench in $::nominal_only} {
        lappend arguments --samples 0
    }
    set point [dict create process $process temp $temp vdd $vdd]
    set corner_entry [dict get $::corner_table $process]
    if {[dict exists $corner_entry params]} {
        set point [dict merge [dict get $corner_entry params] $point]
    }
    lappend ::runs [dict create index [llength $::runs] block $block bench $bench name $name corner $corner \
        point $point arguments $arguments log $::top/logs/$bench.$name.log note $note]
}

foreach {block benches} $blocks {
    foreach bench $benches {
        foreach {process temp vdd} $crossings {
            add_run $block $bench $process $process $temp $vdd
        }
        if {$bench eq $retention_bench} {
            foreach {process temp vdd} $retention_crossings {
                add_run $block $bench $process $process $temp $vdd "" "retention, VDD high"
            }
        }
    }
}

# RUNNER
# At most $parallel runs at once, each one ngspice thread. Bash reports the CPU time of each
# run's whole process tree through its times builtin.

set queue $runs
set running 0
set results {}
set script {log=$1; shift; signoff sim "$@" >"$log" 2>&1; status=$?; times; exit $status}

proc start_next {} {
    while {$::running < $::parallel && [llength $::queue] > 0} {
        set run [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        set command [list bash -c $::script crossings [dict get $run log] {*}[dict get $run arguments]]
        set channel [open "|$command" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $run]
        dict set ::started $channel [clock milliseconds]
        dict set ::output $channel ""
        incr ::running
    }
    if {$::running == 0} {
        set ::all_done 1
    }
}

proc finish {channel run} {
    dict append ::output $channel [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set cpu 0.0
    set lines [split [string trim [dict get $::output $channel]] "\n"]
    if {[regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> um us sm ss]} {
        set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    }
    dict set run status $status
    dict set run cpu $cpu
    dict set run wall [expr {([clock milliseconds] - [dict get $::started $channel]) / 1000.0}]
    lappend ::results $run
    incr ::running -1
    puts [format "%-16s %-22s exit %d, %.1f CPU s" [dict get $run bench] [dict get $run name] $status $cpu]
    flush stdout
    start_next
}

proc run_all {list} {
    set ::queue $list
    set ::all_done 0
    start_next
    if {!$::all_done} {
        vwait ::all_done
    }
}

set wall_start [clock milliseconds]
run_all $runs

# KIT PASSIVES
# The res and cap corners load only the kit's resistor and capacitor subcircuits, so a bench
# whose netlists instantiate none of them cannot move with those corners.

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set passive_names {}
foreach library {resistors_mod.lib capacitors_mod.lib} {
    if {[catch {open $models/$library r} channel]} {
        fail "cannot read $models/$library"
    }
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} [read $channel]] {
        lappend passive_names [string tolower $name]
    }
    close $channel
}
if {[llength $passive_names] == 0} {
    fail "no resistor or capacitor subcircuit found in $models"
}

proc netlist_files {folder} {
    set files [glob -nocomplain -directory $folder -type f *.sp *.spice]
    foreach directory [glob -nocomplain -directory $folder -type d *] {
        lappend files {*}[netlist_files $directory]
    }
    return $files
}

proc passives_in {folder} {
    set found {}
    foreach file [netlist_files $folder] {
        if {[file tail $file] eq "header.spice"} continue
        set channel [open $file r]
        set text [regsub -all {\n\s*\+} [read $channel] " "]
        close $channel
        foreach line [split $text "\n"] {
            if {![regexp {^\s*[A-Za-z]} $line]} continue
            foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
                set token [string tolower $token]
                if {[string first "=" $token] >= 0} break
                if {$token in $::passive_names && $token ni $found} {
                    lappend found $token
                }
            }
        }
    }
    return $found
}

set passive_benches {}
foreach {block benches} $blocks {
    foreach bench $benches {
        set found [passives_in $top/runs/$bench]
        if {[llength $found] > 0} {
            dict set passive_benches $bench $found
        }
    }
}

# One extra corner per swap, equal to its process corner but for res and cap.
set passive_config $top/passives.toml
set channel [open $passive_config w]
puts $channel "include = \"$config\""
foreach {process corner_value} $passive_swaps {
    set base [dict get $corner_table $process]
    set name ${process}_$corner_value
    dict set corner_table $name [dict merge $base [dict create name $name res $corner_value cap $corner_value]]
    puts $channel ""
    puts $channel "\[\[corner\]\]"
    puts $channel "name = \"$name\""
    puts $channel "process = \"$process\""
    foreach key {vdd temp} {
        puts $channel "$key = [dict get $base $key]"
    }
    puts $channel "res = \"$corner_value\""
    puts $channel "cap = \"$corner_value\""
    if {[dict exists $base hbt]} {
        puts $channel "hbt = \"[dict get $base hbt]\""
    }
    set params {}
    dict for {key value} [dict get $base params] {
        lappend params "$key = $value"
    }
    puts $channel "params = \{[join $params {, }]\}"
}
close $channel

set passive_runs_start [llength $runs]
set block_of {}
foreach {block benches} $blocks {
    foreach bench $benches {
        dict set block_of $bench $block
    }
}
if {[dict size $passive_benches] > 0} {
    foreach bench [dict keys $passive_benches] {
        foreach {process corner_value} $passive_swaps {
            set base [dict get $corner_table $process]
            add_run [dict get $block_of $bench] $bench $process ${process}_$corner_value \
                [dict get $base temp] [dict get $base vdd] $passive_config "res and cap $corner_value"
        }
    }
} else {
    lassign $passive_swaps process corner_value
    set base [dict get $corner_table $process]
    add_run [dict get $block_of $passive_pair_bench] $passive_pair_bench $process \
        ${process}_$corner_value [dict get $base temp] [dict get $base vdd] $passive_config \
        "res and cap $corner_value, pair of [label $process [dict get $base temp] [dict get $base vdd]]"
}
run_all [lrange $runs $passive_runs_start end]
set wall [expr {([clock milliseconds] - $wall_start) / 1000.0}]

# FIGURES AND FAILURE TEXT

proc run_log {run} {
    set folder $::top/runs/[dict get $run bench]/[dict get $run name]/spec/[dict get $run bench]
    set logs [glob -nocomplain -directory $folder -type f */run.log */command.log]
    return [lindex [lsort $logs] 0]
}

proc read_file {path} {
    if {$path eq "" || [catch {open $path r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return $text
}

# The bench's own complaints: lines it prints under its own name or as ERROR, and the
# simulator's stops.
proc complaints {run text} {
    set bench [dict get $run bench]
    set found {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^ERROR} $line] || [regexp {^[a-z][a-z_]*( bench failed)?: } $line]
                || [regexp -nocase {timestep too small} $line]} {
            if {$line ni $found} {
                lappend found $line
            }
        }
    }
    return $found
}

foreach run $results {
    set bench [dict get $run bench]
    set summary [read_file [dict get $run log]]
    set figures {}
    set failures {}
    set checks {}
    set source summary

    set line ""
    foreach candidate [split $summary "\n"] {
        if {[string match "$bench *: *" $candidate]} {
            set line $candidate
            break
        }
    }
    if {[dict get $run status] == 0 && $line ne ""} {
        set text [string range $line [expr {[string first ": " $line] + 2}] end]
        foreach pair [split $text ","] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                dict set figures $name $value
            }
        }
    } else {
        # Figures that a failed run printed before it stopped.
        set source log
        foreach {-> name value} [regexp -all -inline -line {^\s*(\w+) = (\S+)\s*$} [read_file [run_log $run]]] {
            dict set figures $name $value
        }
        if {$line ne ""} {
            lappend failures [string trim [string range $line [expr {[string first ": " $line] + 2}] end]]
        } else {
            lappend failures "signoff sim exited with [dict get $run status] and printed no result line"
        }
    }

    # SPECIFICATION ROWS
    set point [dict get $run point]
    foreach name [dict keys $figures] {
        foreach row [rows_for $bench.$name $point] {
            set value [dict get $figures $name]
            set row_name [dict get $row name]
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
            foreach {key operator} {min >= max <=} {
                if {![dict exists $row $key]} continue
                set limit [dict get $row $key]
                set words "$name $operator $limit (row $row_name"
                if {$stretch} {
                    append words ", stretch"
                }
                if {[dict exists $row samples] && $bench in $::nominal_only} {
                    append words ", nominal against the row's limit"
                }
                append words ")"
                lappend checks $words
                if {![string is double -strict $value] || !([expr "\$value $operator \$limit"])} {
                    if {!$stretch} {
                        lappend failures "$name = $value misses $words"
                    }
                }
            }
        }
    }

    # BENCH CHECKS
    foreach {name rule} $own_checks {
        if {![dict exists $figures $name]} {
            continue
        }
        lassign $rule operator reference
        set value [dict get $figures $name]
        set limit $reference
        if {![string is double -strict $reference]} {
            if {![dict exists $figures $reference]} {
                lappend failures "$reference not printed, needed by $name $operator $reference"
                continue
            }
            set limit [dict get $figures $reference]
        }
        lappend checks "$name $operator $reference"
        if {![string is double -strict $value] || !([expr "\$value $operator \$limit"])} {
            lappend failures "$name = $value misses $name $operator $reference"
        }
    }
    if {[llength $failures] > 0} {
        foreach complaint [complaints $run [read_file [run_log $run]]] {
            if {[string first $complaint [join $failures "; "]] < 0} {
                lappend failures $complaint
            }
        }
        set verdict fail
    } elseif {[llength $checks] > 0} {
        set verdict pass
    } else {
        set verdict ran
    }
    dict set run figures $figures
    dict set run source $source
    dict set run checks $checks
    dict set run failures $failures
    dict set run verdict $verdict
    lappend judged $run
}
set judged [lsort -command {apply {{a b} {expr {[dict get $a index] - [dict get $b index]}}}} $judged]

# TABLES

proc crossing_text {run} {
    set point [dict get $run point]
    set text [dict get $point process]
    set corner [dict get $run corner]
    if {$corner ne [dict get $point process]} {
        set swapped [dict get $::corner_table $corner]
        append text " (res [dict get $swapped res], cap [dict get $swapped cap])"
    }
    return "$text, [dict get $point temp] C, [dict get $point vdd] V"
}

proc csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc rst_text {text} {
    return [string map {"\n" " " "*" "\\*" "`" "'" "|" "/"} $text]
}

proc csv_row {cells} {
    set row {}
    foreach cell $cells {
        lappend row [csv_field [rst_text $cell]]
    }
    return [join $row ", "]
}

set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne ""}]
set cpu_total 0.0
foreach run $judged {
    set cpu_total [expr {$cpu_total + [dict get $run cpu]}]
}

set channel [open $top/crossings.csv w]
puts $channel "bench,block,crossing,process,corner,temp_c,vdd_v,verdict,figures,checks,failure,cpu_s,out"
foreach run $judged {
    set point [dict get $run point]
    set figures {}
    dict for {name value} [dict get $run figures] {
        lappend figures "$name = $value"
    }
    set fields [list [dict get $run bench] [dict get $run block] [dict get $run name] \
        [dict get $point process] [dict get $run corner] [dict get $point temp] [dict get $point vdd] \
        [dict get $run verdict] [join $figures "; "] [join [dict get $run checks] "; "] \
        [join [dict get $run failures] "; "] [format %.1f [dict get $run cpu]] \
        $top/runs/[dict get $run bench]/[dict get $run name]]
    set row {}
    foreach field $fields {
        lappend row [csv_field $field]
    }
    puts $channel [join $row ","]
}
close $channel

set channel [open $top/crossings.rst w]
puts $channel "Written by scripts/crossings.tcl (make crossings) on commit $commit[expr {$dirty ? " with uncommitted changes" : ""}]."
puts $channel [format "%d runs, %.0f CPU s, %.0f s wall, at most %d at once." \
    [llength $judged] $cpu_total $wall $parallel]
puts $channel ""
puts $channel ".. csv-table::"
puts $channel "   :header: Bench, Runs, Pass, Fail, No check, CPU s"
puts $channel ""
foreach {block benches} $blocks {
    foreach bench $benches {
        set counts [dict create pass 0 fail 0 ran 0]
        set count 0
        set seconds 0.0
        foreach run $judged {
            if {[dict get $run bench] ne $bench} continue
            dict incr counts [dict get $run verdict]
            incr count
            set seconds [expr {$seconds + [dict get $run cpu]}]
        }
        puts $channel "   [csv_row [list $bench $count {*}[dict values $counts] [format %.0f $seconds]]]"
    }
}
foreach {block benches} $blocks {
    foreach bench $benches {
        set names {}
        set checks {}
        set bench_runs {}
        foreach run $judged {
            if {[dict get $run bench] ne $bench} continue
            lappend bench_runs $run
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
            foreach check [dict get $run checks] {
                if {$check ni $checks} {
                    lappend checks $check
                }
            }
        }
        puts $channel ""
        puts $channel "$bench ($block)"
        puts $channel [string repeat "~" [string length "$bench ($block)"]]
        puts $channel ""
        if {[llength $checks] > 0} {
            puts $channel "Checks: [rst_text [join $checks {; }]]."
        } else {
            puts $channel "No row or bench check applies to these figures."
        }
        puts $channel ""
        puts $channel ".. csv-table::"
        puts $channel "   :header: [csv_row [list Crossing {*}$names Result]]"
        puts $channel ""
        foreach run $bench_runs {
            set cells [list [crossing_text $run]]
            set figures [dict get $run figures]
            foreach name $names {
                lappend cells [expr {[dict exists $figures $name] ? [dict get $figures $name] : "not printed"}]
            }
            set result [dict get $run verdict]
            if {$result eq "ran"} {
                set result "ran, no check"
            }
            if {[llength [dict get $run failures]] > 0} {
                append result ": [join [dict get $run failures] {; }]"
            }
            if {[dict get $run source] eq "log" && [dict size $figures] > 0} {
                append result " (figures read from the log of the failed run)"
            }
            if {[dict get $run note] ne ""} {
                append result " ([dict get $run note])"
            }
            lappend cells $result
            puts $channel "   [csv_row $cells]"
        }
    }
}
puts $channel ""
if {[dict size $passive_benches] == 0} {
    puts $channel "No bench netlist instantiates a kit resistor or capacitor ([join $passive_names {, }]),\
        so the res and cap corners cannot move a figure."
} else {
    dict for {bench found} $passive_benches {
        puts $channel "$bench instantiates the kit passives [join $found {, }]."
    }
}
close $channel

# PASSIVE PAIR
if {[dict size $passive_benches] == 0} {
    set pair {}
    foreach run $judged {
        if {[dict get $run bench] eq $passive_pair_bench && [dict get $run point process] eq [lindex $passive_swaps 0]
                && abs([dict get $run point temp] - [dict get $corner_table [lindex $passive_swaps 0] temp]) < 1e-9
                && abs([dict get $run point vdd] - [dict get $corner_table [lindex $passive_swaps 0] vdd]) < 1e-9} {
            lappend pair $run
        }
    }
    if {[llength $pair] == 2} {
        set same [expr {[dict get [lindex $pair 0] figures] eq [dict get [lindex $pair 1] figures]}]
        set text "$passive_pair_bench at [crossing_text [lindex $pair 0]] and [crossing_text [lindex $pair 1]]:\
            figures [expr {$same ? "identical" : "differ"}]"
    } else {
        set text "$passive_pair_bench: the pair of passive runs is incomplete"
    }
    set channel [open $top/crossings.rst a]
    puts $channel ""
    puts $channel "$text."
    close $channel
    puts $text
}

# SUMMARY
set failed 0
foreach run $judged {
    if {[dict get $run verdict] eq "fail"} {
        incr failed
        puts "FAIL [dict get $run bench] [dict get $run name]: [join [dict get $run failures] {; }]"
    }
}
puts [format "crossings: %d runs, %d failed, %.0f CPU s, %.0f s wall; table in %s/crossings.rst and .csv" \
    [llength $judged] $failed $cpu_total $wall $top]
if {$failed > 0} {
    exit 1
}
