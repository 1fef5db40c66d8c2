# Usage: tclsh benches/model.tcl
# Command bench for signoff: block runs at the corner give the model's stages, Icarus runs the
# model, and the transistor read access runs at the same corner for the comparison.

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc bus {prefix count {first 0}} {
    set names {}
    for {set i $first} {$i < $count} {incr i} {
        lappend names $prefix$i
    }
    return [join $names]
}

set root [pwd]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
set vret [environment SIGNOFF_VRET]
foreach value [list $vdd $vret] {
    if {![string is double -strict $value]} {
        fail "supply \"$value\" is not a number"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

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
# The extracted column alone, every cell storing 1, so that every read driver joins its stack's
# mid node to the bitline, the worst load. Its read bitline is swept slowly down to below the
# trip and back with the read wordline low and then high. Charge on the way down less charge on the way up is
# twice the bitline's charge over the swing; their sum is twice the stack's net charge. Each
# other port is charged once from its own source.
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

# READ PATH
# Control, decoder, the two extracted columns of bit 0 and all eight muxes, with the other 14
# columns' port loads from the run above. Two reads of the far row: column 1 storing 0, then
# column 0 storing 1, so Q0 rises through every stage of the second. Every other cell stores 1.
proc load {node count per_column} {
    return "C$node $node 0 [format %.4gf [expr {$count * $per_column}]]\n"
}

set path_deck [common "Cambra model block run: read path stages on the extracted column"]
append path_deck {
.option klu method=gear reltol=1e-4 trtol=1
.include ROOT/cells/cambra.sp
VSUP vsup 0 {vdd}
RSUP vsup vdd 2
CSUP vdd 0 20p
VASUP vasup 0 {vdd}
RASUP vasup vdda 2
CASUP vdda 0 20p
VBENCH vbench_src 0 {vdd}
RBENCH vbench_src vbench 2
CBENCH vbench 0 20p
VCLK clk_in 0 PWL(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd}
+ 24.95n {vdd} 25.05n 0)
XBCLK CLK clk_in vbench 0 sg13g2_buf_4
VA0 a0_in 0 PWL(0 {vdd} 10.1n {vdd} 10.2n 0)
XBA0 A0 a0_in vbench 0 sg13g2_buf_2
VHIGH high_in 0 {vdd}
XBA1 A1 high_in vbench 0 sg13g2_buf_2
XBA2 A2 high_in vbench 0 sg13g2_buf_2
XBA3 A3 high_in vbench 0 sg13g2_buf_2
XBA4 A4 high_in vbench 0 sg13g2_buf_2
VLOW low_in 0 0
XBWE WE low_in vbench 0 sg13g2_buf_2
XBD D low_in vbench 0 sg13g2_buf_2
XTIELO tie_lo vbench 0 sg13g2_tielo
XTIEHI tie_hi vbench 0 sg13g2_tiehi
}
set path_deck [string map [list ROOT $root] $path_deck]
append path_deck "XCTRL CLK A0 A1 A2 A3 A4 WE [lrepeat 8 D] RWLR [bus DO 8] AL1 AL2 AL3 AL4 WPH RPH SEL SELB"
append path_deck " WEN0 WEN1 [bus DL 8] [bus DLB 8] PCH_B [bus Q 8] vdd 0 cambra_ctrl\n"
append path_deck "XDEC AL1 AL2 AL3 AL4 WPH RPH [bus WWL 16] [bus RWL 16] RWLR vdd 0 cambra_decoder\n"
append path_deck "XWIRES AL1 AL2 AL3 AL4 WPH RPH SEL SELB RWLR [bus DO 8] PCH_B WEN0 WEN1 [bus DL 8]"
append path_deck " [bus DLB 8] 0 cambra_wires\n"
append path_deck "XCOL0 [bus WWL 16] [bus RWL 16] RBL0 WBL0 WBLB0 PCH_B WEN0 DL0 DLB0 SO0 vdd vdda 0 cambra_column\n"
append path_deck "XCOL1 [bus WWL 16] [bus RWL 16] RBL1 WBL1 WBLB1 PCH_B WEN1 DL0 DLB0 SO1 vdd vdda 0 cambra_column\n"
append path_deck "XMUX0 SO0 SO1 SEL SELB DO0 vdd 0 cambra_colmux\n"
for {set bit 1} {$bit < 8} {incr bit} {
    append path_deck "XMUX$bit tie_lo tie_lo SEL SELB DO$bit vdd 0 cambra_colmux\n"
}
for {set row 0} {$row < 16} {incr row} {
    append path_deck [load WWL$row 14 [dict get $column c_wwl_ff]]
    append path_deck [load RWL$row 14 [dict get $column c_rwl_ff]]
}
append path_deck [load PCH_B 14 [dict get $column c_pch_ff]]
append path_deck [load WEN0 7 [dict get $column c_wen_ff]]
append path_deck [load WEN1 7 [dict get $column c_wen_ff]]
for {set bit 1} {$bit < 8} {incr bit} {
    append path_deck [load DL$bit 2 [dict get $column c_d_ff]]
    append path_deck [load DLB$bit 2 [dict get $column c_db_ff]]
}
for {set bit 0} {$bit < 8} {incr bit} {
    append path_deck "XLOAD$bit load_q$bit tie_lo Q$bit tie_hi vbench 0 sg13g2_dfrbpq_1\nCLOAD$bit Q$bit 0 10f\n"
}
append path_deck ".ic v(xcol0.q15)={vdd} v(xcol0.qb15)=0 v(xcol1.q15)=0 v(xcol1.qb15)={vdd}"
for {set row 0} {$row < 15} {incr row} {
    foreach col {0 1} {
        append path_deck " v(xcol$col.q$row)={vdd} v(xcol$col.qb$row)=0"
    }
}
append path_deck {
.tran 0.05n 30n 0 0.05n
.control
set num_threads=1
save v(vsup) v(CLK) v(RPH) v(RWL15) v(RBL0) v(SO0) v(DO0) v(Q0)
run
let half = v(vsup)[0]/2
let trip = VTRIP
meas tran t_clk when v(CLK)=$&half rise=2
meas tran t_rph when v(RPH)=$&half rise=2
meas tran t_rwl when v(RWL15)=$&half rise=2
meas tran t_rbl when v(RBL0)=$&trip fall=1 from=20n
meas tran t_so when v(SO0)=$&half rise=1 from=20n
meas tran t_do when v(DO0)=$&half rise=1 from=20n
meas tran t_q when v(Q0)=$&half cross=LAST from=20n
let t_clock_ns = (t_rph - t_clk)*1e9
let t_wordline_ns = (t_rwl - t_rph)*1e9
let t_bitline_ns = (t_rbl - t_rwl)*1e9
let t_sense_ns = (t_so - t_rbl)*1e9
let t_mux_ns = (t_do - t_so)*1e9
let t_latch_ns = (t_q - t_do)*1e9
let t_path_ns = (t_q - t_clk)*1e9
echo "t_clock_ns = $&t_clock_ns"
echo "t_wordline_ns = $&t_wordline_ns"
echo "t_bitline_ns = $&t_bitline_ns"
echo "t_sense_ns = $&t_sense_ns"
echo "t_mux_ns = $&t_mux_ns"
echo "t_latch_ns = $&t_latch_ns"
echo "t_path_ns = $&t_path_ns"
.endc
.end
}
set path_deck [string map [list VTRIP [dict get $column v_trip_v]] $path_deck]
set path [simulate read_path $path_deck \
    {t_clock_ns t_wordline_ns t_bitline_ns t_sense_ns t_mux_ns t_latch_ns t_path_ns}]
dict for {key value} $path {
    if {$value <= 0} {
        fail "read path stage $key = $value is not positive"
    }
}

# RETENTION CURRENT
# A lone cell storing 1 with each bitline on its own source, a lone read port and write port,
# and the periphery after one driven write with the clock then stopped low.
set leak_deck [common "Cambra model block run: retention current by path"]
append leak_deck {
.option klu
VHOLD vdd_hold 0 {vdd}
XTIELO hold_lo vdd_hold 0 sg13g2_tielo
XTIEHI hold_hi vdd_hold 0 sg13g2_tiehi
VCORE core 0 {vret}
VWBL wbl 0 {vret}
VWBLB wblb 0 {vret}
VRBL rbl 0 {vdd}
XCELL hold_lo hold_lo wbl wblb rbl q qb core 0 cambra_bitcell
.ic v(q)={vret} v(qb)=0
VRD vdd_read 0 {vdd}
XRD rbl_port hold_lo so_port vdd_read 0 cambra_rdport
VWR vdda_write 0 {vret}
XWR wbl_port wblb_port hold_lo hold_lo hold_lo hold_hi vdda_write 0 cambra_wrport
VPERI vdd_peri 0 {vdd}
VCLK clk_src 0 PWL(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0)
RCLK clk_src clk 1k
VWE we_src 0 PWL(0 {vdd} 10.1n {vdd} 10.2n 0)
RWE we_src we 1k
VIN in_src 0 0
RIN in_src in 1k
}
append leak_deck "XCTRL clk in in in in in we [lrepeat 8 in] rwlr [bus do 8] al1 al2 al3 al4 wph rph sel selb"
append leak_deck " wen0 wen1 [bus dl 8] [bus dlb 8] pch_b [bus q 8] vdd_peri 0 cambra_ctrl\n"
append leak_deck "XDEC al1 al2 al3 al4 wph rph [bus wwl 16] [bus rwl 16] rwlr vdd_peri 0 cambra_decoder\n"
for {set bit 0} {$bit < 8} {incr bit} {
    append leak_deck "XMUX$bit hold_lo hold_lo sel selb do$bit vdd_peri 0 cambra_colmux\n"
}
append leak_deck {
.tran 1n 1000n 0 20n
.control
set num_threads=1
save i(vcore) i(vwbl) i(vwblb) i(vrbl) i(vrd) i(vwr) i(vperi) v(q) v(pch_b) v(rwlr)
run
meas tran core avg i(vcore) from=500n to=1000n
meas tran wbl avg i(vwbl) from=500n to=1000n
meas tran wblb avg i(vwblb) from=500n to=1000n
meas tran rbl avg i(vrbl) from=500n to=1000n
meas tran rdport avg i(vrd) from=500n to=1000n
meas tran wrport avg i(vwr) from=500n to=1000n
meas tran periphery avg i(vperi) from=500n to=1000n
meas tran stored find v(q) at=1000n
meas tran precharge find v(pch_b) at=1000n
let i_core_na = -core*1e9
let i_wbl_na = -wbl*1e9
let i_wblb_na = -wblb*1e9
let i_rbl_na = -rbl*1e9
let i_rdport_na = -rdport*1e9
let i_wrport_na = -wrport*1e9
let i_periphery_na = -periphery*1e9
echo "i_core_na = $&i_core_na"
echo "i_wbl_na = $&i_wbl_na"
echo "i_wblb_na = $&i_wblb_na"
echo "i_rbl_na = $&i_rbl_na"
echo "i_rdport_na = $&i_rdport_na"
echo "i_wrport_na = $&i_wrport_na"
echo "i_periphery_na = $&i_periphery_na"
echo "stored_v = $&stored"
echo "precharge_v = $&precharge"
.endc
.end
}
set leak [simulate retention $leak_deck \
    {i_core_na i_wbl_na i_wblb_na i_rbl_na i_rdport_na i_wrport_na i_periphery_na stored_v precharge_v}]
if {[dict get $leak stored_v] < 0.5 * $vret} {
    fail "the lone cell lost its stored one in retention"
}
if {[dict get $leak precharge_v] > 0.1 * $vdd} {
    fail "the precharge is off in retention (PCH_B at [dict get $leak precharge_v] V)"
}

# MODEL
# The hold limit is the lowest retention supply that the specification's rows cover (0.7 V).
source [file join $root benches kit_verilog.tcl]
set copy [kit_verilog_copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog] $folder]

set plusargs [list +vdd=$vdd +v_hold_min_v=0.7 +c_rbl_ff=[dict get $column c_rbl_ff] \
    +v_trip_v=[dict get $column v_trip_v] +i_read_ua=[dict get $column i_read_ua]]
foreach key {t_clock_ns t_wordline_ns t_sense_ns t_mux_ns t_latch_ns} {
    lappend plusargs +$key=[dict get $path $key]
}
foreach key {i_core_na i_wbl_na i_wblb_na i_rbl_na i_rdport_na i_wrport_na i_periphery_na} {
    lappend plusargs +$key=[dict get $leak $key]
}
set image [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $image -s tb_access [file join $root model cambra.sv] \
        [file join $root model tb_access.sv] [file join $root rtl cambra_ctrl.sv] $copy} message]} {
    if {![file exists $image]} {
        fail "iverilog failed: $message"
    }
}
if {[catch {exec vvp -n $image {*}$plusargs} output]} {
    fail "the model run failed: $output"
}
set model [dict create]
foreach line [split $output \n] {
    if {[regexp {^(model_[a-z_]+) = (\S+)$} $line -> key value]} {
        dict set model $key $value
    }
}
foreach key {model_access_ns model_equation_ns model_bitline_ns model_array_na model_periphery_na} {
    if {![dict exists $model $key] || ![string is double -strict [dict get $model $key]]} {
        fail "the model printed no $key:\n$output"
    }
}

# TRANSISTORS
set channel [open [file join $root benches read_access.sp] r]
set text [read $channel]
close $channel
set includes ".include $header\n.include $netlist\n.include $root/cells/cambra_array.sp\n.include $root/cells/cambra.sp"
set count [regsub -all -line {^\.include \.\./cells/.*$} $text {} text]
if {$count != 3} {
    fail "benches/read_access.sp has $count cell includes, not 3"
}
set text [regsub {\n} $text "\n$includes\n"]
set text [string map [list .control ".control\nset num_threads=1\nsetcs ROOT=$root"] $text]
set transistor [simulate read_access $text {access_ns bit_errors}]
if {[dict get $transistor bit_errors] != 0} {
    fail "the transistor read access read [dict get $transistor bit_errors] bits wrong"
}

# FIGURES
set model_ns [dict get $model model_access_ns]
set transistor_ns [dict get $transistor access_ns]
puts [format "access_error_pct = %.2f" [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]]
puts [format "model_access_ns = %.4f" $model_ns]
puts [format "transistor_access_ns = %.4f" $transistor_ns]
puts [format "path_access_ns = %.4f" [dict get $path t_path_ns]]
foreach key {t_clock_ns t_wordline_ns t_bitline_ns t_sense_ns t_mux_ns t_latch_ns} {
    puts [format "%s = %.4f" $key [dict get $path $key]]
}
puts [format "model_bitline_ns = %.4f" [dict get $model model_bitline_ns]]
foreach key {c_rbl_ff v_trip_v i_read_ua c_rwl_ff c_wwl_ff c_pch_ff} {
    puts [format "%s = %.4f" $key [dict get $column $key]]
}
puts [format "leakage_na = %.4f" [dict get $model model_array_na]]
puts [format "periphery_na = %.4f" [dict get $model model_periphery_na]]
