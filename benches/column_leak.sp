column_leak: retention leakage of the column and of its periphery alone

* SUPPLIES
* Each block has its own VDD and VDDA source so that its currents can be
* read apart from the kit cells that hold the controls.
VLOGIC vdd_logic 0 {vdd}
VCOL vdd_col 0 {vdd}
VCOLA vdda_col 0 {vret}
VPER vdd_per 0 {vdd}
VPERA vdda_per 0 {vret}
VSS vss 0 0

* CONTROLS IN RETENTION
VLOW low vss 0
XBPCH pch_b low vdd_logic vss sg13g2_buf_2
XBWL wl low vdd_logic vss sg13g2_buf_2
XBWEN wen low vdd_logic vss sg13g2_buf_2
XBD d low vdd_logic vss sg13g2_inv_2
XBDB db low vdd_logic vss sg13g2_buf_2

* COLUMN, EVERY CELL STORING 1
.include ../cells/cambra_column.sp
XCOL wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ rbl wbl wblb pch_b wen d db so vdd_col vdda_col vss cambra_column
.ic v(xcol.q0)={vret} v(xcol.qb0)=0 v(xcol.q1)={vret} v(xcol.qb1)=0 v(xcol.q2)={vret} v(xcol.qb2)=0
.ic v(xcol.q3)={vret} v(xcol.qb3)=0 v(xcol.q4)={vret} v(xcol.qb4)=0 v(xcol.q5)={vret} v(xcol.qb5)=0
.ic v(xcol.q6)={vret} v(xcol.qb6)=0 v(xcol.q7)={vret} v(xcol.qb7)=0 v(xcol.q8)={vret} v(xcol.qb8)=0
.ic v(xcol.q9)={vret} v(xcol.qb9)=0 v(xcol.q10)={vret} v(xcol.qb10)=0 v(xcol.q11)={vret} v(xcol.qb11)=0
.ic v(xcol.q12)={vret} v(xcol.qb12)=0 v(xcol.q13)={vret} v(xcol.qb13)=0 v(xcol.q14)={vret} v(xcol.qb14)=0
.ic v(xcol.q15)={vret} v(xcol.qb15)=0

* PERIPHERY ALONE
XRDPORT rbl_per pch_b so_per vdd_per vss cambra_rdport
XWRPORT wbl_per wblb_per pch_b wen d db vdda_per vss cambra_wrport
XLATCH q so_per vss vdd_logic vss sg13g2_dlhq_1

.control
set num_threads=1
save i(VCOL) i(VCOLA) i(VPER) i(VPERA) v(xcol.q0) v(xcol.q15) v(rbl) v(wbl) v(wblb)
tran 1n 300n
shell tclsh $ROOT/scripts/cpu_seconds.tcl

* Currents are taken at the end of the run and must agree with those at
* two thirds of it, or the run has not settled.
let count = length(time)
let last = count - 1
let hit = time ge 200n
let index = vector(count)
let early = count - vecmax(hit*(count - index))
let column_vdd = -i(VCOL)[last]*1e9
let column_vdda = -i(VCOLA)[last]*1e9
let periphery_vdd = -i(VPER)[last]*1e9
let periphery_vdda = -i(VPERA)[last]*1e9
let drift = abs(i(VCOL)[last] + i(VCOLA)[last] - i(VCOL)[early] - i(VCOLA)[early])/abs(i(VCOL)[last] + i(VCOLA)[last])
let first_cell = v(xcol.q0)[last]
let last_cell = v(xcol.q15)[last]
if (drift gt 0.02) or (first_cell lt 0.7) or (last_cell lt 0.7)
  echo "column_leak: not settled or cells not storing 1"
  quit 1
end
let column_total = column_vdd + column_vdda
let periphery_total = periphery_vdd + periphery_vdda
echo "column_vdd_na = $&column_vdd"
echo "column_vdda_na = $&column_vdda"
echo "column_total_na = $&column_total"
echo "periphery_vdd_na = $&periphery_vdd"
echo "periphery_vdda_na = $&periphery_vdda"
echo "periphery_total_na = $&periphery_total"
.endc
.end
