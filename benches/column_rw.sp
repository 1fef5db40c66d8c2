column_rw: every cell of one column written and read back through its own ports

* SUPPLIES
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VSUPA vsupa 0 {vdd}
RSUPA vsupa vdda 1
VSS vss 0 0

* COLUMN UNDER TEST
.include ../cells/cambra_column.sp
XCOL wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rbl wbl wblb pch_b wen d db so vdd vdda vss cambra_column

* WORDLINE LOADS
* The rest of the row beyond this column, from the current extraction of the
* column (make loads). The bitlines carry no wire load here, since the column
* is simulated from its extracted layout.
.include ../build/loads/cambra_wires.sp
XLW0 wwl0 vss cambra_wwl_rest
XLW1 wwl1 vss cambra_wwl_rest
XLW2 wwl2 vss cambra_wwl_rest
XLW3 wwl3 vss cambra_wwl_rest
XLW4 wwl4 vss cambra_wwl_rest
XLW5 wwl5 vss cambra_wwl_rest
XLW6 wwl6 vss cambra_wwl_rest
XLW7 wwl7 vss cambra_wwl_rest
XLW8 wwl8 vss cambra_wwl_rest
XLW9 wwl9 vss cambra_wwl_rest
XLW10 wwl10 vss cambra_wwl_rest
XLW11 wwl11 vss cambra_wwl_rest
XLW12 wwl12 vss cambra_wwl_rest
XLW13 wwl13 vss cambra_wwl_rest
XLW14 wwl14 vss cambra_wwl_rest
XLW15 wwl15 vss cambra_wwl_rest
XLR0 rwl0 vss cambra_rwl_rest
XLR1 rwl1 vss cambra_rwl_rest
XLR2 rwl2 vss cambra_rwl_rest
XLR3 rwl3 vss cambra_rwl_rest
XLR4 rwl4 vss cambra_rwl_rest
XLR5 rwl5 vss cambra_rwl_rest
XLR6 rwl6 vss cambra_rwl_rest
XLR7 rwl7 vss cambra_rwl_rest
XLR8 rwl8 vss cambra_rwl_rest
XLR9 rwl9 vss cambra_rwl_rest
XLR10 rwl10 vss cambra_rwl_rest
XLR11 rwl11 vss cambra_rwl_rest
XLR12 rwl12 vss cambra_rwl_rest
XLR13 rwl13 vss cambra_rwl_rest
XLR14 rwl14 vss cambra_rwl_rest
XLR15 rwl15 vss cambra_rwl_rest

* SENSE OUTPUT LOAD
XLATCH q so vss vdd vss sg13g2_dlhq_1

* SEQUENCE
* A cycle is 10 ns from 2 ns on: access phase for 5 ns, then precharge.
* Pass one writes rows 0 to 15 in cycles 0 to 15 and reads them in
* cycles 16 to 31. Pass two repeats this from cycle 33. D is high in even
* cycles, so pass one stores 1 in even rows and pass two in odd rows.
.param period=10n
.param pass=330n
.param wlon=0.5n
.param wlwidth=3.92n
.param edge=80p

VPCH pch_src vss PULSE(0 {vdd} 2n {edge} {edge} 4.92n {period})
XBPCH pch_b pch_src vdd vss sg13g2_buf_2

VWPH wph_src vss PULSE(0 {vdd} {2n+wlon} {edge} {edge} {wlwidth} {period})
VWWIN wwin_src vss PULSE(0 {vdd} 1n {edge} {edge} 160n {pass})
XBWEN wen wph_src wwin_src vdd vss sg13g2_and2_2

VD d_src vss PULSE({vdd} 0 9n {edge} {edge} 9.92n {2*period})
XBD d d_src vdd vss sg13g2_buf_2
XBDB db d_src vdd vss sg13g2_inv_2

VWWL0 wwl0_src vss PULSE(0 {vdd} {2n+0*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL1 wwl1_src vss PULSE(0 {vdd} {2n+1*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL2 wwl2_src vss PULSE(0 {vdd} {2n+2*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL3 wwl3_src vss PULSE(0 {vdd} {2n+3*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL4 wwl4_src vss PULSE(0 {vdd} {2n+4*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL5 wwl5_src vss PULSE(0 {vdd} {2n+5*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL6 wwl6_src vss PULSE(0 {vdd} {2n+6*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL7 wwl7_src vss PULSE(0 {vdd} {2n+7*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL8 wwl8_src vss PULSE(0 {vdd} {2n+8*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL9 wwl9_src vss PULSE(0 {vdd} {2n+9*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL10 wwl10_src vss PULSE(0 {vdd} {2n+10*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL11 wwl11_src vss PULSE(0 {vdd} {2n+11*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL12 wwl12_src vss PULSE(0 {vdd} {2n+12*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL13 wwl13_src vss PULSE(0 {vdd} {2n+13*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL14 wwl14_src vss PULSE(0 {vdd} {2n+14*period+wlon} {edge} {edge} {wlwidth} {pass})
VWWL15 wwl15_src vss PULSE(0 {vdd} {2n+15*period+wlon} {edge} {edge} {wlwidth} {pass})
XBWWL0 wwl0 wwl0_src vdd vss sg13g2_buf_2
XBWWL1 wwl1 wwl1_src vdd vss sg13g2_buf_2
XBWWL2 wwl2 wwl2_src vdd vss sg13g2_buf_2
XBWWL3 wwl3 wwl3_src vdd vss sg13g2_buf_2
XBWWL4 wwl4 wwl4_src vdd vss sg13g2_buf_2
XBWWL5 wwl5 wwl5_src vdd vss sg13g2_buf_2
XBWWL6 wwl6 wwl6_src vdd vss sg13g2_buf_2
XBWWL7 wwl7 wwl7_src vdd vss sg13g2_buf_2
XBWWL8 wwl8 wwl8_src vdd vss sg13g2_buf_2
XBWWL9 wwl9 wwl9_src vdd vss sg13g2_buf_2
XBWWL10 wwl10 wwl10_src vdd vss sg13g2_buf_2
XBWWL11 wwl11 wwl11_src vdd vss sg13g2_buf_2
XBWWL12 wwl12 wwl12_src vdd vss sg13g2_buf_2
XBWWL13 wwl13 wwl13_src vdd vss sg13g2_buf_2
XBWWL14 wwl14 wwl14_src vdd vss sg13g2_buf_2
XBWWL15 wwl15 wwl15_src vdd vss sg13g2_buf_2

VRWL0 rwl0_src vss PULSE(0 {vdd} {2n+16*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL1 rwl1_src vss PULSE(0 {vdd} {2n+17*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL2 rwl2_src vss PULSE(0 {vdd} {2n+18*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL3 rwl3_src vss PULSE(0 {vdd} {2n+19*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL4 rwl4_src vss PULSE(0 {vdd} {2n+20*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL5 rwl5_src vss PULSE(0 {vdd} {2n+21*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL6 rwl6_src vss PULSE(0 {vdd} {2n+22*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL7 rwl7_src vss PULSE(0 {vdd} {2n+23*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL8 rwl8_src vss PULSE(0 {vdd} {2n+24*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL9 rwl9_src vss PULSE(0 {vdd} {2n+25*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL10 rwl10_src vss PULSE(0 {vdd} {2n+26*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL11 rwl11_src vss PULSE(0 {vdd} {2n+27*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL12 rwl12_src vss PULSE(0 {vdd} {2n+28*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL13 rwl13_src vss PULSE(0 {vdd} {2n+29*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL14 rwl14_src vss PULSE(0 {vdd} {2n+30*period+wlon} {edge} {edge} {wlwidth} {pass})
VRWL15 rwl15_src vss PULSE(0 {vdd} {2n+31*period+wlon} {edge} {edge} {wlwidth} {pass})
XBRWL0 rwl0 rwl0_src vdd vss sg13g2_buf_2
XBRWL1 rwl1 rwl1_src vdd vss sg13g2_buf_2
XBRWL2 rwl2 rwl2_src vdd vss sg13g2_buf_2
XBRWL3 rwl3 rwl3_src vdd vss sg13g2_buf_2
XBRWL4 rwl4 rwl4_src vdd vss sg13g2_buf_2
XBRWL5 rwl5 rwl5_src vdd vss sg13g2_buf_2
XBRWL6 rwl6 rwl6_src vdd vss sg13g2_buf_2
XBRWL7 rwl7 rwl7_src vdd vss sg13g2_buf_2
XBRWL8 rwl8 rwl8_src vdd vss sg13g2_buf_2
XBRWL9 rwl9 rwl9_src vdd vss sg13g2_buf_2
XBRWL10 rwl10 rwl10_src vdd vss sg13g2_buf_2
XBRWL11 rwl11 rwl11_src vdd vss sg13g2_buf_2
XBRWL12 rwl12 rwl12_src vdd vss sg13g2_buf_2
XBRWL13 rwl13 rwl13_src vdd vss sg13g2_buf_2
XBRWL14 rwl14 rwl14_src vdd vss sg13g2_buf_2
XBRWL15 rwl15 rwl15_src vdd vss sg13g2_buf_2

* SENSE TRIP REPLICA
* A second column with every wordline low and its precharge off sees a slow
* ramp on its RBL. The ramp takes the whole run, so SO crosses RBL at the
* static trip of the same read port.
VTRIP rbl_trip vss PWL(0 {vdd} 2n {vdd} 652n 0)
XTRIP vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rbl_trip wbl_trip wblb_trip vdd vss vss vss so_trip vdd vdda vss cambra_column

.control
set num_threads=1
save v(so) v(rbl) v(rbl_trip) v(so_trip) v(wwl0) v(xcol.q0) v(xcol.qb0) v(wwl1) v(xcol.q1) v(xcol.qb1) v(wwl2) v(xcol.q2) v(xcol.qb2) v(wwl3) v(xcol.q3) v(xcol.qb3) v(wwl4) v(xcol.q4) v(xcol.qb4) v(wwl5) v(xcol.q5) v(xcol.qb5) v(wwl6) v(xcol.q6) v(xcol.qb6) v(wwl7) v(xcol.q7) v(xcol.qb7) v(wwl8) v(xcol.q8) v(xcol.qb8) v(wwl9) v(xcol.q9) v(xcol.qb9) v(wwl10) v(xcol.q10) v(xcol.qb10) v(wwl11) v(xcol.q11) v(xcol.qb11) v(wwl12) v(xcol.q12) v(xcol.qb12) v(wwl13) v(xcol.q13) v(xcol.qb13) v(wwl14) v(xcol.q14) v(xcol.qb14) v(wwl15) v(xcol.q15) v(xcol.qb15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 0.1n 652n
shell tclsh $ROOT/scripts/cpu_seconds.tcl

* Crossings are found on the raw timepoints and interpolated linearly. A
* search that finds nothing returns an index past the end, checked at each use.
let index = vector(length(time))
let count = length(time)
let supply = v(rbl_trip)[0]

* SENSE TRIP
let hit = v(so_trip) ge v(rbl_trip)
let k = count - vecmax(hit*(count - index))
if (k ge count) or (k lt 1)
  echo "column_rw: sense trip not found"
  quit 1
end
let km = k - 1
let gap = v(so_trip) - v(rbl_trip)
let trip = v(rbl_trip)[km] + (v(rbl_trip)[k] - v(rbl_trip)[km])*gap[km]/(gap[km] - gap[k])

* READ CHECK
* SO is sampled 0.1 ns before the read wordline starts to fall. A level
* between 20% and 80% of the supply counts as an error.
let bits = 0
let errors = 0
let delay_max = 0
let delays = 0
let pass_index = 0
while pass_index < 2
  let row = 0
  while row < 16
    let cycle = 16 + row + 33*pass_index
    let start = 2e-9 + cycle*10e-9
    let sample_time = start + 4.4e-9
    let expected = (row % 2) eq pass_index

    let hit = time ge sample_time
    let k = count - vecmax(hit*(count - index))
    if (k ge count) or (k lt 1)
      echo "column_rw: SO not sampled in cycle $&cycle"
      quit 1
    end
    let km = k - 1
    let level = v(so)[km] + (v(so)[k] - v(so)[km])*(sample_time - time[km])/(time[k] - time[km])
    let bit = level gt 0.5*supply
    let clean = (level lt 0.2*supply) or (level gt 0.8*supply)
    if (bit ne expected) or (clean eq 0)
      let errors = errors + 1
      echo "column_rw: row $&row pass $&pass_index read $&level expected $&expected"
    end
    let bits = bits + 1

    if expected and bit
      let wordline = v(rwl$&row)
      let hit = (time ge start) * (time le sample_time) * (wordline ge 0.5*supply)
      let k = count - vecmax(hit*(count - index))
      if (k ge count) or (k lt 1)
        echo "column_rw: RWL$&row did not rise in cycle $&cycle"
        quit 1
      end
      let km = k - 1
      let rise = time[km] + (time[k] - time[km])*(0.5*supply - wordline[km])/(wordline[k] - wordline[km])
      let hit = (time ge rise) * (time le sample_time) * (v(rbl) le trip)
      let k = count - vecmax(hit*(count - index))
      if (k ge count) or (k lt 1)
        echo "column_rw: RBL did not reach the trip in cycle $&cycle"
        quit 1
      end
      let km = k - 1
      let fall = time[km] + (time[k] - time[km])*(v(rbl)[km] - trip)/(v(rbl)[km] - v(rbl)[k])
      let delay = fall - rise
      let delays = delays + 1
      if delay gt delay_max
        let delay_max = delay
      end
    end
    let row = row + 1
  end
  let pass_index = pass_index + 1
end

* WRITE TIME
* Every write of pass two flips its cell. The time runs from WWL at half
* supply to the crossing of Q and QB. A write that does not flip shows up
* as a read error, and the write time is then left out.
let write_max = 0
let unwritten = 0
let row = 0
while row < 16
  let cycle = 33 + row
  let start = 2e-9 + cycle*10e-9
  let end_time = start + 4.4e-9
  let wordline = v(wwl$&row)
  let hit = (time ge start) * (time le end_time) * (wordline ge 0.5*supply)
  let k = count - vecmax(hit*(count - index))
  if (k ge count) or (k lt 1)
    echo "column_rw: WWL$&row did not rise in cycle $&cycle"
    quit 1
  end
  let km = k - 1
  let rise = time[km] + (time[k] - time[km])*(0.5*supply - wordline[km])/(wordline[k] - wordline[km])
  let written = row % 2
  let split = v(xcol.q$&row) - v(xcol.qb$&row)
  let hit = (time ge rise) * (time le end_time) * ((split gt 0) eq written)
  let k = count - vecmax(hit*(count - index))
  if (k ge count) or (k lt 1)
    echo "column_rw: row $&row not written in cycle $&cycle"
    let unwritten = unwritten + 1
  else
    let km = k - 1
    let flip = time[km] + (time[k] - time[km])*split[km]/(split[km] - split[k])
    let write_time = flip - rise
    if write_time gt write_max
      let write_max = write_time
    end
  end
  let row = row + 1
end

let write_ns = write_max*1e9
let delay_ns = delay_max*1e9
echo "sense_trip_v = $&trip"
if delays gt 0
  echo "rbl_delay_ns = $&delay_ns"
end
if unwritten eq 0
  echo "write_delay_ns = $&write_ns"
end
echo "bits_read = $&bits"
echo "bit_errors = $&errors"
.endc
.end
