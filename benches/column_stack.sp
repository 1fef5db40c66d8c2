column_stack: one read stack against the keeper

* SUPPLIES
VSUP vdd 0 {vdd}
VSUPA vdda 0 {vdd}
VSS vss 0 0

* COLUMNS
* Both columns hold 1 in row 0 and 0 elsewhere, so a single stack pulls
* RBL down. Column B has its SO held low by a source, which keeps the
* keeper fully on and gives the RBL level where stack and keeper balance.
.include ../cells/cambra_column.sp
XCOLA wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl_a wbl_a wblb_a pch_b wen d db so_a vdd vdda vss cambra_column
XCOLB wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rbl_b wbl_b wblb_b pch_b wen d db so_b vdd vdda vss cambra_column
CRBLA rbl_a vss 10f
CRBLB rbl_b vss 10f
CWBLA wbl_a vss 10f
CWBLBA wblb_a vss 10f
CWBLB wbl_b vss 10f
CWBLBB wblb_b vss 10f
CWWL wwl vss 640f
CRWL0 rwl0 vss 40f
CRWLOFF rwl_off vss 600f
XLATCH q so_a vss vdd vss sg13g2_dlhq_1
VHOLD so_b vss 0

* CONTROLS
VLOW low vss 0
VPCH pch_src vss PWL(0 0 5n 0 5.08n {vdd} 10n {vdd} 10.08n 0)
VRWL rwl_src vss PWL(0 0 5.5n 0 5.58n {vdd} 9.5n {vdd} 9.58n 0)
XBPCH pch_b pch_src vdd vss sg13g2_buf_2
XBRWL rwl0 rwl_src vdd vss sg13g2_buf_4
XBOFF rwl_off low vdd vss sg13g2_buf_2
XBWWL wwl low vdd vss sg13g2_buf_2
XBWEN wen low vdd vss sg13g2_buf_2
XBD d low vdd vss sg13g2_buf_2
XBDB db low vdd vss sg13g2_inv_2
.ic v(xcola.q0)={vdd} v(xcola.qb0)=0 v(xcolb.q0)={vdd} v(xcolb.qb0)=0
.ic v(xcola.q1)=0 v(xcola.qb1)={vdd} v(xcola.q2)=0 v(xcola.qb2)={vdd} v(xcola.q3)=0 v(xcola.qb3)={vdd}
.ic v(xcola.q4)=0 v(xcola.qb4)={vdd} v(xcola.q5)=0 v(xcola.qb5)={vdd} v(xcola.q6)=0 v(xcola.qb6)={vdd}
.ic v(xcola.q7)=0 v(xcola.qb7)={vdd} v(xcola.q8)=0 v(xcola.qb8)={vdd} v(xcola.q9)=0 v(xcola.qb9)={vdd}
.ic v(xcola.q10)=0 v(xcola.qb10)={vdd} v(xcola.q11)=0 v(xcola.qb11)={vdd} v(xcola.q12)=0 v(xcola.qb12)={vdd}
.ic v(xcola.q13)=0 v(xcola.qb13)={vdd} v(xcola.q14)=0 v(xcola.qb14)={vdd} v(xcola.q15)=0 v(xcola.qb15)={vdd}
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
save v(so_a) v(rbl_a) v(rbl_b) v(rwl0) v(pch_b) v(rbl_trip) v(so_trip) v(xcola.q0) v(xcolb.q0)
dc VTRIP 0 1.4 0.002
let index = vector(length(v(rbl_trip)))
let count = length(v(rbl_trip))
let hit = v(so_trip) le v(rbl_trip)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_stack: sense trip not found"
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

let index = vector(length(time))
let count = length(time)
let supply = vecmax(v(pch_b))

* DELAY TO THE TRIP
let hit = v(rwl0) ge 0.5*supply
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_stack: RWL0 did not rise"
  quit 1
end
let km = k - 1
let rise = time[km] + (time[k] - time[km])*(0.5*supply - v(rwl0)[km])/(v(rwl0)[k] - v(rwl0)[km])
let hit = (time ge rise) * (v(rbl_a) le trip)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_stack: RBL did not reach the trip"
  quit 1
end
let km = k - 1
let fall = time[km] + (time[k] - time[km])*(v(rbl_a)[km] - trip)/(v(rbl_a)[km] - v(rbl_a)[k])
let delay_ns = (fall - rise)*1e9

* BALANCE WITH THE KEEPER FULLY ON
* RBL of column B is taken 3.5 ns after RWL0, before the wordline falls.
let sample_time = rise + 3.5e-9
let hit = time ge sample_time
let k = count - vecmax(hit*(count - index))
let stored = v(xcolb.q0)[count - 1]
if (k ge count) or (stored lt 0.9*supply)
  echo "column_stack: column B not sampled"
  quit 1
end
let balance = v(rbl_b)[k]
let margin = trip - balance
* PRECHARGE
* From PCH_B at half supply to the discharged RBL of column A at 90%.
let hit = (time ge 9.9e-9) * (v(pch_b) le 0.5*supply)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_stack: PCH_B did not fall"
  quit 1
end
let km = k - 1
let pch_fall = time[km] + (time[k] - time[km])*(v(pch_b)[km] - 0.5*supply)/(v(pch_b)[km] - v(pch_b)[k])
let hit = (time ge pch_fall) * (v(rbl_a) ge 0.9*supply)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_stack: RBL not restored"
  quit 1
end
let km = k - 1
let restored = time[km] + (time[k] - time[km])*(0.9*supply - v(rbl_a)[km])/(v(rbl_a)[k] - v(rbl_a)[km])
let precharge_ns = (restored - pch_fall)*1e9

echo "stack_trip_v = $&trip"
echo "stack_delay_ns = $&delay_ns"
echo "stack_balance_v = $&balance"
echo "stack_margin_v = $&margin"
echo "precharge_ns = $&precharge_ns"
.endc
.end
