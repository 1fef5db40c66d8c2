column_keeper: a read of 0 held by the keeper against 15 cells storing 1

* SUPPLIES
VSUP vdd 0 {vdd}
VSUPA vdda 0 {vdd}
VSS vss 0 0

* COLUMN
.include ../cells/cambra_column.sp
XCOL wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl wbl wblb pch_b wen d db so vdd vdda vss cambra_column
CRBL rbl vss 10f
CWBL wbl vss 10f
CWBLB wblb vss 10f
CWWL wwl vss 320f
CRWL0 rwl0 vss 20f
CRWLOFF rwl_off vss 300f
XLATCH q so vss vdd vss sg13g2_dlhq_1

* CONTROLS
* Row 0 holds 0 and is read for 100 ns, twenty times a read phase.
VLOW low vss 0
VPCH pch_src vss PWL(0 0 5n 0 5.08n {vdd})
VRWL rwl_src vss PWL(0 0 5.5n 0 5.58n {vdd})
XBPCH pch_b pch_src vdd vss sg13g2_buf_2
XBRWL rwl0 rwl_src vdd vss sg13g2_buf_2
XBOFF rwl_off low vdd vss sg13g2_buf_2
XBWWL wwl low vdd vss sg13g2_buf_2
XBWEN wen low vdd vss sg13g2_buf_2
XBD d low vdd vss sg13g2_buf_2
XBDB db low vdd vss sg13g2_inv_2
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd}
.ic v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)={vdd} v(xcol.qb2)=0 v(xcol.q3)={vdd} v(xcol.qb3)=0
.ic v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)={vdd} v(xcol.qb5)=0 v(xcol.q6)={vdd} v(xcol.qb6)=0
.ic v(xcol.q7)={vdd} v(xcol.qb7)=0 v(xcol.q8)={vdd} v(xcol.qb8)=0 v(xcol.q9)={vdd} v(xcol.qb9)=0
.ic v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)={vdd} v(xcol.qb11)=0 v(xcol.q12)={vdd} v(xcol.qb12)=0
.ic v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0 v(xcol.q15)={vdd} v(xcol.qb15)=0

* SENSE TRIP REPLICA
VTRIP rbl_trip vss PWL(0 {vdd} 110n 0)
XTRIP rbl_trip vdd so_trip vdd vss cambra_rdport

.control
set num_threads=1
save v(so) v(rbl) v(rwl0) v(rbl_trip) v(so_trip) v(xcol.q1) v(xcol.q0)
tran 0.5n 110n
shell tclsh $ROOT/scripts/cpu_seconds.tcl

let index = vector(length(time))
let count = length(time)
let supply = v(rbl_trip)[0]

let hit = v(so_trip) ge v(rbl_trip)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_keeper: sense trip not found"
  quit 1
end
let km = k - 1
let gap = v(so_trip) - v(rbl_trip)
let trip = v(rbl_trip)[km] + (v(rbl_trip)[k] - v(rbl_trip)[km])*gap[km]/(gap[km] - gap[k])

* READ WINDOW
let window = (time ge 6n) * (time le 105n)
if (vecmax(window*v(rwl0)) lt 0.9*supply) or (v(xcol.q1)[count - 1] lt 0.9*supply) or (v(xcol.q0)[count - 1] gt 0.1*supply)
  echo "column_keeper: read or stored state not as set up"
  quit 1
end
let rbl_min = vecmin(v(rbl) + (1 - window)*10)
let so_max = vecmax(v(so)*window)
let margin = rbl_min - trip
echo "keeper_trip_v = $&trip"
echo "keeper_rbl_min_v = $&rbl_min"
echo "keeper_so_max_v = $&so_max"
echo "keeper_margin_v = $&margin"
.endc
.end
