# Shared by benches/read_access.tcl and benches/model.tcl, which set ::root, ::header, ::netlist,
# ::folder and ::vdd first.

# RUNS
# Each deck prints "name = value" lines; every name that the bench expects must be there and be
# a finite number.
proc simulate {name text expected} {
    set deck [file join $::folder $name.sp]
    set log [file join $::folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b -o $log $deck >@ stdout 2>@ stderr} message]} {
        fail "ngspice failed on $deck: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach pattern {{(?i)^error} {(?i)simulation interrupted} {(?i)timestep too small}
                     {(?i)no convergence} {(?i)failed}} {
        if {[regexp -line $pattern $output line]} {
            fail "ngspice reported \"[string trim $line]\" in $log"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+) = (\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            fail "$name printed no $key ($log)"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            fail "$name printed $key = $value ($log)"
        }
    }
    return $figures
}

proc common {title} {
    return "$title\n.include $::header\n.include $::netlist\n"
}

# COLUMN LOADS
proc column_loads {} {
    global vdd
    # The extracted column alone, every cell storing 1, so that every read driver joins its stack's
    # mid node to the bitline, the worst load. Its read bitline is swept slowly down to below the
    # trip and back with the read wordline low and then high. Charge on the way down less charge on
    # the way up is twice the bitline's charge over the swing; their sum is twice the stack's net
    # charge. Each other port is charged once from its own source.
    set ports [list]
    foreach port {rwl wwl pch wen d db} start {25 52 57 62 66 70} {
        lappend ports $port $start
    }
    set column_deck [common "Cambra model block run: read bitline and port loads of one column"]
    append column_deck {
.option klu method=gear reltol=1e-4
VSUP vdd 0 {vdd}
VASUP vdda 0 {vdd}
VRBL rbl 0 PWL(0 {vdd} 2n {vdd} 12n {0.25*vdd} 13n {0.25*vdd} 23n {vdd} 27n {vdd} 37n {0.25*vdd}
+ 38n {0.25*vdd} 48n {vdd})
VRWL rwl 0 PWL(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0)
VWWL wwl 0 PWL(0 0 52n 0 52.1n {vdd} 55n {vdd} 55.1n 0)
VPCH pch 0 PWL(0 0 1n 0 1.1n {vdd} 57n {vdd} 57.1n 0 59n 0 59.1n {vdd})
VWEN wen 0 PWL(0 0 62n 0 62.1n {vdd} 64.5n {vdd} 64.6n 0)
VD d 0 PWL(0 0 66n 0 66.1n {vdd} 68.5n {vdd} 68.6n 0)
VDB db 0 PWL(0 0 70n 0 70.1n {vdd} 72.5n {vdd} 72.6n 0)
    }
    append column_deck "XCOL [lrepeat 15 0] wwl [lrepeat 15 0] rwl rbl wbl wblb pch wen d db so vdd vdda 0"
    append column_deck " cambra_column\n"
    append column_deck "XMUX so 0 0 vdd do vdd 0 cambra_colmux\n"
    append column_deck ".ic"
    for {set row 0} {$row < 16} {incr row} {
        append column_deck " v(xcol.q$row)={vdd} v(xcol.qb$row)=0"
    }
    append column_deck {
.tran 0.02n 74n 0 0.05n
.control
set num_threads=1
save v(rbl) v(so) i(vrbl) i(vrwl) i(vwwl) i(vpch) i(vwen) i(vd) i(vdb) v(xcol.q15)
run
let half = v(rbl)[0]/2
meas tran t_down when v(so)=$&half rise=1 from=2n to=13n
meas tran t_up when v(so)=$&half fall=1 from=13n to=24n
meas tran v_down find v(rbl) at=t_down
meas tran v_up find v(rbl) at=t_up
let v_trip = (v_down + v_up)/2
let top = 2*half
meas tran t1 when v(rbl)=$&v_trip fall=1 from=2n to=13n
meas tran t2 when v(rbl)=$&v_trip rise=1 from=13n to=24n
meas tran q_down integ i(vrbl) from=2n to=$&t1
meas tran q_up integ i(vrbl) from=$&t2 to=23n
let c_rbl_ff = (q_down - q_up)/(2*(top - v_trip))*1e15
meas tran t3 when v(rbl)=$&v_trip fall=1 from=27n to=38n
meas tran t4 when v(rbl)=$&v_trip rise=1 from=38n to=49n
meas tran q_down_on integ i(vrbl) from=27n to=$&t3
meas tran q_up_on integ i(vrbl) from=$&t4 to=48n
let i_read_ua = -(q_down_on + q_up_on)/((t3 - 27n) + (48n - t4))*1e6
meas tran stored find v(xcol.q15) at=49n
    }
    foreach {port start} $ports {
        set source [dict get {rwl vrwl wwl vwwl pch vpch wen vwen d vd db vdb} $port]
        set from [expr {$start - 0.1}]
        set to [expr {$start + 2.0}]
        append column_deck "meas tran q_$port integ i($source) from=${from}n to=${to}n\n"
        append column_deck "let c_${port}_ff = abs(q_$port)/top*1e15\n"
        append column_deck "echo \"c_${port}_ff = \$&c_${port}_ff\"\n"
    }
    append column_deck {echo "v_trip_v = $&v_trip"
echo "c_rbl_ff = $&c_rbl_ff"
echo "i_read_ua = $&i_read_ua"
echo "stored_v = $&stored"
.endc
.end
    }
    set column [simulate column_loads $column_deck \
        {v_trip_v c_rbl_ff i_read_ua stored_v c_rwl_ff c_wwl_ff c_pch_ff c_wen_ff c_d_ff c_db_ff}]
    if {[dict get $column stored_v] < 0.5 * $vdd} {
        fail "the column's far cell lost its stored one during the load run"
    }
    if {[dict get $column i_read_ua] <= 0 || [dict get $column c_rbl_ff] <= 0} {
        fail "read bitline figures out of range: [dict get $column c_rbl_ff] fF, [dict get $column i_read_ua] uA"
    }
    return $column
}

# The read path's netlist and the other columns' loads, for a deck that instantiates cambra_path
proc path_includes {column} {
    global root header netlist
    set includes [list ".include $header" ".include $netlist"]
    foreach level {cambra_array cambra cambra_path} {
        lappend includes ".include [file join $root cells $level.sp]"
    }
    foreach port {wwl rwl pch wen d db} {
        lappend includes [format ".param c_%s_ff=%.6g" $port [dict get $column c_${port}_ff]]
    }
    return [join $includes \n]
}

# READ ACCESS ON THE READ PATH
# benches/read_path.sp with the cells that signoff gives, the levels above from cells/, and the
# other 14 columns' loads from the run above.
proc read_path_access {column} {
    global root
    set channel [open [file join $root benches read_path.sp] r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^\.include \.\./cells/.*$} $text {} text]
    if {$count != 4} {
        fail "benches/read_path.sp has $count cell includes, not 4"
    }
    set text [regsub {\n} $text "\n[path_includes $column]\n"]
    set text [string map [list .control ".control\nset num_threads=1\nsetcs ROOT=$root"] $text]
    set figures [simulate read_path $text {access_ns le_over_ns two_gates_ns bit_errors bits_read}]
    if {[dict get $figures bits_read] < 4} {
        fail "the read path compared [dict get $figures bits_read] bits, not 4"
    }
    return $figures
}
