# Usage: tclsh benches/read_access.tcl
# Command bench for signoff: read access and latch order on the read path at the corner.

set bench read_access
set root [pwd]
source [file join $root benches command.tcl]

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
if {![string is double -strict $vdd]} {
    fail "supply \"$vdd\" is not a number"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not installed"
}

source [file join $root benches read_path.tcl]
set column [column_loads]
set figures [read_path_access $column]

foreach key {access_ns le_over_ns two_gates_ns le_margin_ns bits_read bit_errors} {
    if {![dict exists $figures $key]} {
        fail "the read path printed no $key"
    }
    puts "$key = [dict get $figures $key]"
}
foreach key {c_wwl_ff c_rwl_ff c_pch_ff c_wen_ff c_d_ff c_db_ff} {
    puts [format "%s = %.4f" $key [dict get $column $key]]
}
puts "cpu_s = [cpu_seconds]"
