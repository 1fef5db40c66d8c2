# Procedures shared by the command benches. Each sets ::bench to its own name before sourcing.

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# CPU seconds of this process and of every child process that it has waited for
proc cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set stat [string trim [read $channel]]
    close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    return [format %.1f [expr {$total / double($ticks)}]]
}
