# Usage: tclsh tests/all.tcl
# Runs every tests/*.test in its own tclsh and sums the tcltest totals.

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $path]
    set code [catch {exec tclsh $path 2>@1} output]
    puts $output

    # A file that dies before its summary counts as one failure.
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        puts "$name: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
        incr failed $skip
    }
    if {$code && $fail == 0 && $skip == 0} {
        puts "$name: exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
