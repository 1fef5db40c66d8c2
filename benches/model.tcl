# Usage: tclsh benches/model.tcl
# Command bench for signoff: block runs at the corner give the model's stages, Icarus runs the
# model, and the transistor read access runs on the read path at the same corner for the
# comparison.

set bench model
set root [pwd]
source [file join $root benches command.tcl]

proc bus {prefix count {first 0}} {
    set names {}
    for {set i $first} {$i < $count} {incr i} {
        lappend names $prefix$i
    }
    return [join $names]
}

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

source [file join $root benches read_path.tcl]

# COLUMN LOADS
set column [column_loads]

# READ STAGES
# Two reads of the far row on the read path: column 1 storing 0, then column 0 storing 1, so Q0
# rises through every stage of the second. Every other cell stores 1.
set path_deck "Cambra model block run: read path stages on the extracted column\n"
append path_deck [path_includes $column]
append path_deck {
.option klu method=gear reltol=1e-4 trtol=1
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
append path_deck "XDUT CLK A0 A1 A2 A3 A4 WE [lrepeat 8 D] [bus Q 8] vdd vdda 0 cambra_path\n"
for {set bit 0} {$bit < 8} {incr bit} {
    append path_deck "XLOAD$bit load_q$bit tie_lo Q$bit tie_hi vbench 0 sg13g2_dfrbpq_1\nCLOAD$bit Q$bit 0 10f\n"
}
append path_deck ".ic v(xdut.xarr.xcol0.q15)={vdd} v(xdut.xarr.xcol0.qb15)=0"
append path_deck " v(xdut.xarr.xcol1.q15)=0 v(xdut.xarr.xcol1.qb15)={vdd}"
for {set row 0} {$row < 15} {incr row} {
    foreach col {0 1} {
        append path_deck " v(xdut.xarr.xcol$col.q$row)={vdd} v(xdut.xarr.xcol$col.qb$row)=0"
    }
}
append path_deck {
.tran 0.05n 30n 0 0.05n
.control
set num_threads=1
save v(vsup) v(CLK) v(xdut.rph) v(xdut.rwl15) v(xdut.xarr.rbl0) v(xdut.so0) v(xdut.do0) v(Q0)
run
let half = v(vsup)[0]/2
let trip = VTRIP
meas tran t_clk when v(CLK)=$&half rise=2
meas tran t_rph when v(xdut.rph)=$&half rise=2
meas tran t_rwl when v(xdut.rwl15)=$&half rise=2
meas tran t_rbl when v(xdut.xarr.rbl0)=$&trip fall=1 from=20n
meas tran t_so when v(xdut.so0)=$&half rise=1 from=20n
meas tran t_do when v(xdut.do0)=$&half rise=1 from=20n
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
set path [simulate read_stages $path_deck \
    {t_clock_ns t_wordline_ns t_bitline_ns t_sense_ns t_mux_ns t_latch_ns t_path_ns}]
dict for {key value} $path {
    if {$value <= 0} {
        fail "read path stage $key = $value is not positive"
    }
}

# RETENTION CURRENT
# A lone cell storing 1 with each bitline on its own source, a lone read port and write port,
# and the periphery after one driven write with the clock then stopped low. The clock edges
# push stack nodes in the control and decoder past the rails, and at ss, 0 C they take tens of
# microseconds to return, so the run lasts 200 us and each current is averaged over its last
# 100 us, whose two halves must agree. The currents lie far below ngspice's default abstol, so
# the tolerances are tightened and gear integration keeps the averages free of ringing.
set leak_deck [common "Cambra model block run: retention current by path"]
append leak_deck {
.option klu method=gear reltol=1e-4 abstol=1e-15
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
set probes {core vcore wbl vwbl wblb vwblb rbl vrbl rdport vrd wrport vwr periphery vperi}
append leak_deck {
.tran 1n 200u 0 1u
.control
set num_threads=1
save i(vcore) i(vwbl) i(vwblb) i(vrbl) i(vrd) i(vwr) i(vperi) v(q) v(pch_b)
run
meas tran stored find v(q) at=200u
meas tran precharge find v(pch_b) at=200u
echo "stored_v = $&stored"
echo "precharge_v = $&precharge"
}
set expected {stored_v precharge_v}
foreach {name probe} $probes {
    foreach {half from to} {early 100u 150u late 150u 200u} {
        append leak_deck "meas tran ${name}_$half avg i($probe) from=$from to=$to\n"
        append leak_deck "let i_${name}_${half}_na = -${name}_$half*1e9\n"
        append leak_deck "echo \"i_${name}_${half}_na = \$&i_${name}_${half}_na\"\n"
        lappend expected i_${name}_${half}_na
    }
}
append leak_deck ".endc\n.end\n"
set halves [simulate retention $leak_deck $expected]
if {[dict get $halves stored_v] < 0.5 * $vret} {
    fail "the lone cell lost its stored one in retention"
}
if {[dict get $halves precharge_v] > 0.1 * $vdd} {
    fail "the precharge is off in retention (PCH_B at [dict get $halves precharge_v] V)"
}

# Each half must be positive, and the halves must agree within 1% or 1 fA.
set leak [dict create]
foreach {name probe} $probes {
    set early [dict get $halves i_${name}_early_na]
    set late [dict get $halves i_${name}_late_na]
    if {$early <= 0 || $late <= 0} {
        fail "retention current of the $name is not positive ($early and $late nA over 100 to 150 and 150 to 200 us)"
    }
    if {abs($early - $late) > 0.01 * $late + 1e-6} {
        fail "retention current of the $name has not settled ($early and $late nA over 100 to 150 and 150 to 200 us)"
    }
    dict set leak i_${name}_na [expr {($early + $late) / 2.0}]
}

# As the leakage bench sums them
puts [format "retention_core_na = %.6g" [expr {256 * [dict get $leak i_core_na]}]]
puts [format "retention_wbl_na = %.6g" [expr {256 * ([dict get $leak i_wbl_na] + [dict get $leak i_wblb_na])}]]
puts [format "retention_rbl_na = %.6g" [expr {256 * [dict get $leak i_rbl_na]}]]
puts [format "retention_rdport_na = %.6g" [expr {16 * [dict get $leak i_rdport_na]}]]
puts [format "retention_wrport_na = %.6g" [expr {16 * [dict get $leak i_wrport_na]}]]
puts [format "retention_periphery_na = %.6g" [dict get $leak i_periphery_na]]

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
set transistor [read_path_access $column]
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
puts "cpu_s = [cpu_seconds]"
