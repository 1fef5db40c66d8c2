column_couple: a read bitline holding 1 between two that discharge

* SUPPLIES
VSUP vdd 0 {vdd}
VSUPA vdda 0 {vdd}
VSS vss 0 0

* COLUMNS
* Three neighbouring columns of a checkerboard row: row 0 of the victim V holds 0, row 0 of both
* aggressors A and B holds 1, and all three are read at once. Every other cell holds 0, so that
* no mid node adds to the victim's bitline and the aggressors discharge fastest.
.include ../cells/cambra_column.sp
.include ../cells/cambra_array.sp
.include ../build/loads/cambra_wires.sp
XCOLA wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl_a wbl_a wblb_a pch_b wen d db so_a vdd vdda vss cambra_column
XCOLV wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl_v wbl_v wblb_v pch_b wen d db so_v vdd vdda vss cambra_column
XCOLB wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl_b wbl_b wblb_b pch_b wen d db so_b vdd vdda vss cambra_column

* ARRAY LOADS
* The columns carry their extracted bitlines. The coupling between neighbouring RBLs is the
* array's bound, which leaves out the VSS line drawn between them, and RWL0 carries a whole
* row of feet and its wire.
XCOUPLEA rbl_a rbl_v cambra_rbl_couple
XCOUPLEB rbl_v rbl_b cambra_rbl_couple
XRWL0 rwl0 vss cambra_rwl_load
XLATCHA qa so_a vss vdd vss sg13g2_dlhq_1
XLATCHV qv so_v vss vdd vss sg13g2_dlhq_1
XLATCHB qb so_b vss vdd vss sg13g2_dlhq_1

* CONTROLS
VLOW low vss 0
VPCH pch_src vss PWL(0 0 5n 0 5.08n {vdd})
VRWL rwl_src vss PWL(0 0 5.5n 0 5.58n {vdd})
XBPCH pch_b pch_src vdd vss sg13g2_buf_2
XBRWL rwl0 rwl_src vdd vss sg13g2_buf_4
XBOFF rwl_off low vdd vss sg13g2_buf_2
XBWWL wwl low vdd vss sg13g2_buf_2
XBWEN wen low vdd vss sg13g2_buf_2
XBD d low vdd vss sg13g2_buf_2
XBDB db low vdd vss sg13g2_inv_2
.ic v(xcola.q0)={vdd} v(xcola.qb0)=0 v(xcola.q1)=0 v(xcola.qb1)={vdd} v(xcola.q2)=0 v(xcola.qb2)={vdd}
.ic v(xcola.q3)=0 v(xcola.qb3)={vdd} v(xcola.q4)=0 v(xcola.qb4)={vdd} v(xcola.q5)=0 v(xcola.qb5)={vdd}
.ic v(xcola.q6)=0 v(xcola.qb6)={vdd} v(xcola.q7)=0 v(xcola.qb7)={vdd} v(xcola.q8)=0 v(xcola.qb8)={vdd}
.ic v(xcola.q9)=0 v(xcola.qb9)={vdd} v(xcola.q10)=0 v(xcola.qb10)={vdd} v(xcola.q11)=0 v(xcola.qb11)={vdd}
.ic v(xcola.q12)=0 v(xcola.qb12)={vdd} v(xcola.q13)=0 v(xcola.qb13)={vdd} v(xcola.q14)=0 v(xcola.qb14)={vdd}
.ic v(xcola.q15)=0 v(xcola.qb15)={vdd} v(xcolv.q0)=0 v(xcolv.qb0)={vdd} v(xcolv.q1)=0 v(xcolv.qb1)={vdd}
.ic v(xcolv.q2)=0 v(xcolv.qb2)={vdd} v(xcolv.q3)=0 v(xcolv.qb3)={vdd} v(xcolv.q4)=0 v(xcolv.qb4)={vdd}
.ic v(xcolv.q5)=0 v(xcolv.qb5)={vdd} v(xcolv.q6)=0 v(xcolv.qb6)={vdd} v(xcolv.q7)=0 v(xcolv.qb7)={vdd}
.ic v(xcolv.q8)=0 v(xcolv.qb8)={vdd} v(xcolv.q9)=0 v(xcolv.qb9)={vdd} v(xcolv.q10)=0 v(xcolv.qb10)={vdd}
.ic v(xcolv.q11)=0 v(xcolv.qb11)={vdd} v(xcolv.q12)=0 v(xcolv.qb12)={vdd} v(xcolv.q13)=0 v(xcolv.qb13)={vdd}
.ic v(xcolv.q14)=0 v(xcolv.qb14)={vdd} v(xcolv.q15)=0 v(xcolv.qb15)={vdd} v(xcolb.q0)={vdd} v(xcolb.qb0)=0
.ic v(xcolb.q1)=0 v(xcolb.qb1)={vdd} v(xcolb.q2)=0 v(xcolb.qb2)={vdd} v(xcolb.q3)=0 v(xcolb.qb3)={vdd}
.ic v(xcolb.q4)=0 v(xcolb.qb4)={vdd} v(xcolb.q5)=0 v(xcolb.qb5)={vdd} v(xcolb.q6)=0 v(xcolb.qb6)={vdd}
.ic v(xcolb.q7)=0 v(xcolb.qb7)={vdd} v(xcolb.q8)=0 v(xcolb.qb8)={vdd} v(xcolb.q9)=0 v(xcolb.qb9)={vdd}
.ic v(xcolb.q10)=0 v(xcolb.qb10)={vdd} v(xcolb.q11)=0 v(xcolb.qb11)={vdd} v(xcolb.q12)=0 v(xcolb.qb12)={vdd}
.ic v(xcolb.q13)=0 v(xcolb.qb13)={vdd} v(xcolb.q14)=0 v(xcolb.qb14)={vdd} v(xcolb.q15)=0 v(xcolb.qb15)={vdd}

* SENSE TRIP REPLICA
VTRIP rbl_trip vss {vdd}
XTRIP rbl_trip vdd so_trip vdd vss cambra_rdport

.control
set num_threads=1
save v(so_a) v(so_v) v(so_b) v(rbl_a) v(rbl_v) v(rbl_b) v(rwl0) v(rbl_trip) v(so_trip)
dc VTRIP 0 1.4 0.002
let index = vector(length(v(rbl_trip)))
let count = length(v(rbl_trip))
let hit = v(so_trip) le v(rbl_trip)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_couple: sense trip not found"
  quit 1
end
let km = k - 1
let gap = v(so_trip) - v(rbl_trip)
let trip = v(rbl_trip)[km] + (v(rbl_trip)[k] - v(rbl_trip)[km])*gap[km]/(gap[km] - gap[k])
set trip_value = "$&trip"

* The transient is a new plot, so the trip is carried over as a variable.
tran 0.02n 15.5n
shell tclsh $ROOT/scripts/cpu_seconds.tcl
let trip = $trip_value

let count = length(time)
let supply = v(rwl0)[count - 1]

* VICTIM DURING THE READ PHASE
let window = (time ge 5.5e-9) * (time le 9.5e-9)
let aggressor = min(vecmax(v(so_a)*window), vecmax(v(so_b)*window))
if aggressor lt 0.8*supply
  echo "column_couple: an aggressor column did not read 1"
  quit 1
end
let rbl_min = vecmin(v(rbl_v) + (1 - window)*10)
let so_max = vecmax(v(so_v)*window)
let margin = rbl_min - trip
echo "couple_trip_v = $&trip"
echo "couple_rbl_min_v = $&rbl_min"
echo "couple_so_max_v = $&so_max"
echo "couple_margin_v = $&margin"
.endc
.end
