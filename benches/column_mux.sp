column_mux: the column mux between the sense outputs of two drawn columns, into a latch input

* SUPPLIES
VSUP vdd 0 {vdd}
VSS vss 0 0

* COLUMN PAIR
* Every wordline is low, the precharge is off and the write bitlines sit at
* VDDA. Kit buffers drive both read bitlines, so SO0 and SO1 come from the
* columns' own read ports.
.include ../cells/cambra_column.sp
VRBL0 rbl0_src vss PWL(0 {vdd} 5n {vdd} 5.08n 0 15n 0 15.08n {vdd})
VRBL1 rbl1_src vss PWL(0 0 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0)
VSEL sel_src vss PWL(0 0 10n 0 10.08n {vdd})
XBRBL0 rbl0 rbl0_src vdd vss sg13g2_buf_2
XBRBL1 rbl1 rbl1_src vdd vss sg13g2_buf_2
XBSEL sel sel_src vdd vss sg13g2_buf_2
XBSELB selb sel_src vdd vss sg13g2_inv_2
XCOL0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rbl0 vdd vdd vdd vss vss vdd so0 vdd vdd vss cambra_column
XCOL1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rbl1 vdd vdd vdd vss vss vdd so1 vdd vdd vss cambra_column

* Every cell starts storing 0 and not at its metastable point.
.ic v(xcol0.q0)=0 v(xcol0.qb0)={vdd} v(xcol0.q1)=0 v(xcol0.qb1)={vdd} v(xcol0.q2)=0 v(xcol0.qb2)={vdd}
+ v(xcol0.q3)=0 v(xcol0.qb3)={vdd} v(xcol0.q4)=0 v(xcol0.qb4)={vdd} v(xcol0.q5)=0 v(xcol0.qb5)={vdd}
+ v(xcol0.q6)=0 v(xcol0.qb6)={vdd} v(xcol0.q7)=0 v(xcol0.qb7)={vdd} v(xcol0.q8)=0 v(xcol0.qb8)={vdd}
+ v(xcol0.q9)=0 v(xcol0.qb9)={vdd} v(xcol0.q10)=0 v(xcol0.qb10)={vdd} v(xcol0.q11)=0 v(xcol0.qb11)={vdd}
+ v(xcol0.q12)=0 v(xcol0.qb12)={vdd} v(xcol0.q13)=0 v(xcol0.qb13)={vdd} v(xcol0.q14)=0 v(xcol0.qb14)={vdd}
+ v(xcol0.q15)=0 v(xcol0.qb15)={vdd} v(xcol1.q0)=0 v(xcol1.qb0)={vdd} v(xcol1.q1)=0 v(xcol1.qb1)={vdd}
+ v(xcol1.q2)=0 v(xcol1.qb2)={vdd} v(xcol1.q3)=0 v(xcol1.qb3)={vdd} v(xcol1.q4)=0 v(xcol1.qb4)={vdd}
+ v(xcol1.q5)=0 v(xcol1.qb5)={vdd} v(xcol1.q6)=0 v(xcol1.qb6)={vdd} v(xcol1.q7)=0 v(xcol1.qb7)={vdd}
+ v(xcol1.q8)=0 v(xcol1.qb8)={vdd} v(xcol1.q9)=0 v(xcol1.qb9)={vdd} v(xcol1.q10)=0 v(xcol1.qb10)={vdd}
+ v(xcol1.q11)=0 v(xcol1.qb11)={vdd} v(xcol1.q12)=0 v(xcol1.qb12)={vdd} v(xcol1.q13)=0 v(xcol1.qb13)={vdd}
+ v(xcol1.q14)=0 v(xcol1.qb14)={vdd} v(xcol1.q15)=0 v(xcol1.qb15)={vdd}

* MUX AND LOAD
XMUX so0 so1 sel selb do vdd vss cambra_colmux
CDO do vss 5f
XLATCH q do vss vdd vss sg13g2_dlhq_1

.control
set num_threads=1
save v(so0) v(so1) v(do)
tran 0.02n 20n

let index = vector(length(time))
let count = length(time)
let supply = v(so0)[count - 1] + v(so1)[count - 1]
let half = 0.5*supply

* DO in each 5 ns slot must be 0, 1, 0, 1
let errors = 0
let slot = 0
while slot < 4
  let sample_time = slot*5e-9 + 4.5e-9
  let hit = time ge sample_time
  let k = count - vecmax(hit*(count - index))
  let level = v(do)[k]
  let expected = slot % 2
  let bit = level gt half
  let clean = (level lt 0.2*supply) or (level gt 0.8*supply)
  if (bit ne expected) or (clean eq 0)
    let errors = errors + 1
  end
  let slot = slot + 1
end

* SO TO DO DELAY
* Slot 1 passes a rising SO0 with SEL low, slot 3 a rising SO1 with SEL high.
let delay_max = 0
let slot = 1
while slot < 4
  let start = slot*5e-9
  if slot eq 1
    let source = v(so0)
  else
    let source = v(so1)
  end
  let hit = (time ge start) * (source ge half)
  let k = count - vecmax(hit*(count - index))
  if (k ge count) or (k lt 1)
    echo "column_mux: SO did not rise in slot $&slot"
    quit 1
  end
  let km = k - 1
  let rise_in = time[km] + (time[k] - time[km])*(half - source[km])/(source[k] - source[km])
  let output = v(do)
  let hit = (time ge start) * (output ge half)
  let k = count - vecmax(hit*(count - index))
  if (k ge count) or (k lt 1)
    echo "column_mux: DO did not rise in slot $&slot"
    quit 1
  end
  let km = k - 1
  let rise_out = time[km] + (time[k] - time[km])*(half - output[km])/(output[k] - output[km])
  let delay = rise_out - rise_in
  if delay gt delay_max
    let delay_max = delay
  end
  let slot = slot + 2
end
let delay_ps = delay_max*1e12
echo "mux_errors = $&errors"
echo "mux_delay_ps = $&delay_ps"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
