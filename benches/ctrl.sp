Cambra control logic with the row decoder, write and read cycles

* SG13G2 MOS stop with a too small timestep at the skewed corners without gear.
.option method=gear reltol=1e-4

* SUPPLIES
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.5
VGND VSS 0 0

* STIMULUS
* Write row 5 column 1 with 0xA5, read row 10 column 0, write row 5 again,
* with every input moving 0.1 ns after each rising CLK edge.
VCLK sclk 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0
+ 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0)
VA0 sa0 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VA1 sa1 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VA2 sa2 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VA3 sa3 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VA4 sa4 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VWE swe 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VD0 sd0 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VD1 sd1 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VD2 sd2 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VD3 sd3 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VD4 sd4 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VD5 sd5 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
VD6 sd6 0 PWL(0 0 2.1n 0 2.15n {vdd} 10.1n {vdd} 10.15n 0 18.1n 0 18.15n {vdd})
VD7 sd7 0 PWL(0 {vdd} 2.1n {vdd} 2.15n 0 10.1n 0 10.15n {vdd} 18.1n {vdd} 18.15n 0)
* column mux outputs: 0xC3, then 0x3C during the read, then 0xC3 after it
VDO0 sdo0 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 14.6n 0 14.65n {vdd})
VDO1 sdo1 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 14.6n 0 14.65n {vdd})
VDO2 sdo2 0 PWL(0 0 11n 0 11.05n {vdd} 14.6n {vdd} 14.65n 0)
VDO3 sdo3 0 PWL(0 0 11n 0 11.05n {vdd} 14.6n {vdd} 14.65n 0)
VDO4 sdo4 0 PWL(0 0 11n 0 11.05n {vdd} 14.6n {vdd} 14.65n 0)
VDO5 sdo5 0 PWL(0 0 11n 0 11.05n {vdd} 14.6n {vdd} 14.65n 0)
VDO6 sdo6 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 14.6n 0 14.65n {vdd})
VDO7 sdo7 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 14.6n 0 14.65n {vdd})

XBCLK CLK sclk VDD VSS sg13g2_buf_2
XBA0 A0 sa0 VDD VSS sg13g2_buf_1
XBA1 A1 sa1 VDD VSS sg13g2_buf_1
XBA2 A2 sa2 VDD VSS sg13g2_buf_1
XBA3 A3 sa3 VDD VSS sg13g2_buf_1
XBA4 A4 sa4 VDD VSS sg13g2_buf_1
XBWE WE swe VDD VSS sg13g2_buf_1
XBD0 D0 sd0 VDD VSS sg13g2_buf_1
XBD1 D1 sd1 VDD VSS sg13g2_buf_1
XBD2 D2 sd2 VDD VSS sg13g2_buf_1
XBD3 D3 sd3 VDD VSS sg13g2_buf_1
XBD4 D4 sd4 VDD VSS sg13g2_buf_1
XBD5 D5 sd5 VDD VSS sg13g2_buf_1
XBD6 D6 sd6 VDD VSS sg13g2_buf_1
XBD7 D7 sd7 VDD VSS sg13g2_buf_1
XBDO0 DO0 sdo0 VDD VSS sg13g2_buf_1
XBDO1 DO1 sdo1 VDD VSS sg13g2_buf_1
XBDO2 DO2 sdo2 VDD VSS sg13g2_buf_1
XBDO3 DO3 sdo3 VDD VSS sg13g2_buf_1
XBDO4 DO4 sdo4 VDD VSS sg13g2_buf_1
XBDO5 DO5 sdo5 VDD VSS sg13g2_buf_1
XBDO6 DO6 sdo6 VDD VSS sg13g2_buf_1
XBDO7 DO7 sdo7 VDD VSS sg13g2_buf_1

* CONTROL AND DECODER
XCTRL CLK A0 A1 A2 A3 A4 WE D0 D1 D2 D3 D4 D5 D6 D7 RWLR DO0 DO1 DO2 DO3 DO4 DO5 DO6 DO7
+ AL1 AL2 AL3 AL4 WPH RPH SEL SELB WEN0 WEN1 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 PCH_B Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS cambra_ctrl
XDEC AL1 AL2 AL3 AL4 WPH RPH
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLR VDD VSS cambra_decoder

* LOADS
* Wires are the macro's own estimates. The gates of the blocks left out of this bench are lumped
* at about 12 fF/um^2 of thin-oxide gate.
.include ../cells/cambra.sp
.include ../cells/cambra_array.sp
.include ../build/loads/cambra_wires.sp
XWIRES AL1 AL2 AL3 AL4 WPH RPH SEL SELB RWLR DO0 DO1 DO2 DO3 DO4 DO5 DO6 DO7 PCH_B WEN0 WEN1
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VSS cambra_wires
CPCH PCH_B VSS 80f    ; 48 precharge gates, the earlier lump less its wire
CWEN0 WEN0 VSS 40f    ; 16 thick-oxide enable gates of 1.00/0.45, about 4.6 fF/um2 and overlap
CWEN1 WEN1 VSS 40f
CSEL SEL VSS 8f       ; 16 mux gates of 0.30/0.13
CSELB SELB VSS 8f
CDL0 DL0 VSS 2f      ; 2 data gates of 0.50/0.13
CDL1 DL1 VSS 2f
CDL2 DL2 VSS 2f
CDL3 DL3 VSS 2f
CDL4 DL4 VSS 2f
CDL5 DL5 VSS 2f
CDL6 DL6 VSS 2f
CDL7 DL7 VSS 2f
CDLB0 DLB0 VSS 2f
CDLB1 DLB1 VSS 2f
CDLB2 DLB2 VSS 2f
CDLB3 DLB3 VSS 2f
CDLB4 DLB4 VSS 2f
CDLB5 DLB5 VSS 2f
CDLB6 DLB6 VSS 2f
CDLB7 DLB7 VSS 2f

.subckt out_load Q VDD VSS
XFF qff Q VSS VDD VDD VSS sg13g2_dfrbpq_1
CW Q VSS 10f
.ends
XQ0 Q0 VDD VSS out_load
XQ1 Q1 VDD VSS out_load
XQ2 Q2 VDD VSS out_load
XQ3 Q3 VDD VSS out_load
XQ4 Q4 VDD VSS out_load
XQ5 Q5 VDD VSS out_load
XQ6 Q6 VDD VSS out_load
XQ7 Q7 VDD VSS out_load

* Rows 5 and 10 switch and carry a row of the cell's own gates; the idle rows carry wire only.
XLW5 WWL5 VSS cambra_wwl_load
XLR5 RWL5 VSS cambra_rwl_load
XLW10 WWL10 VSS cambra_wwl_load
XLR10 RWL10 VSS cambra_rwl_load
XIDLEW0 WWL0 VSS cambra_wwl_wire
XIDLEW1 WWL1 VSS cambra_wwl_wire
XIDLEW2 WWL2 VSS cambra_wwl_wire
XIDLEW3 WWL3 VSS cambra_wwl_wire
XIDLEW4 WWL4 VSS cambra_wwl_wire
XIDLEW6 WWL6 VSS cambra_wwl_wire
XIDLEW7 WWL7 VSS cambra_wwl_wire
XIDLEW8 WWL8 VSS cambra_wwl_wire
XIDLEW9 WWL9 VSS cambra_wwl_wire
XIDLEW11 WWL11 VSS cambra_wwl_wire
XIDLEW12 WWL12 VSS cambra_wwl_wire
XIDLEW13 WWL13 VSS cambra_wwl_wire
XIDLEW14 WWL14 VSS cambra_wwl_wire
XIDLEW15 WWL15 VSS cambra_wwl_wire
XIDLER0 RWL0 VSS cambra_rwl_wire
XIDLER1 RWL1 VSS cambra_rwl_wire
XIDLER2 RWL2 VSS cambra_rwl_wire
XIDLER3 RWL3 VSS cambra_rwl_wire
XIDLER4 RWL4 VSS cambra_rwl_wire
XIDLER6 RWL6 VSS cambra_rwl_wire
XIDLER7 RWL7 VSS cambra_rwl_wire
XIDLER8 RWL8 VSS cambra_rwl_wire
XIDLER9 RWL9 VSS cambra_rwl_wire
XIDLER11 RWL11 VSS cambra_rwl_wire
XIDLER12 RWL12 VSS cambra_rwl_wire
XIDLER13 RWL13 VSS cambra_rwl_wire
XIDLER14 RWL14 VSS cambra_rwl_wire
XIDLER15 RWL15 VSS cambra_rwl_wire

* GATE DELAY REFERENCE
* Three kit inverters at a fanout of four; two of them are the DR1 margin.
XR0 ref1 CLK VDD VSS sg13g2_inv_1
XR1 ref2 ref1 VDD VSS sg13g2_inv_1
XR2 ref3 ref2 VDD VSS sg13g2_inv_1
XR3 ref4 ref3 VDD VSS sg13g2_inv_1
XF1A fa1 ref1 VDD VSS sg13g2_inv_1
XF1B fb1 ref1 VDD VSS sg13g2_inv_1
XF1C fc1 ref1 VDD VSS sg13g2_inv_1
XF2A fa2 ref2 VDD VSS sg13g2_inv_1
XF2B fb2 ref2 VDD VSS sg13g2_inv_1
XF2C fc2 ref2 VDD VSS sg13g2_inv_1
XF3A fa3 ref3 VDD VSS sg13g2_inv_1
XF3B fb3 ref3 VDD VSS sg13g2_inv_1
XF3C fc3 ref3 VDD VSS sg13g2_inv_1

.control
set num_threads=1
save v(vsup) v(CLK) v(RWLR) v(PCH_B) v(WPH) v(RPH) v(WEN0) v(WEN1) v(SEL) v(SELB)
+ v(WWL5) v(RWL5) v(WWL10) v(RWL10) v(AL1) v(AL2) v(AL3) v(AL4)
+ v(xctrl.a0_latched) v(xctrl.we_latched) v(xctrl.le)
+ v(xctrl.d_latched0) v(xctrl.d_latched1) v(xctrl.d_latched2) v(xctrl.d_latched3)
+ v(xctrl.d_latched4) v(xctrl.d_latched5) v(xctrl.d_latched6) v(xctrl.d_latched7)
+ v(DL0) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7)
+ v(DLB0) v(DLB1) v(DLB2) v(DLB3) v(DLB4) v(DLB5) v(DLB6) v(DLB7)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
+ v(xctrl.inputs_delayed0) v(xctrl.inputs_delayed1) v(xctrl.inputs_delayed2) v(xctrl.inputs_delayed3)
+ v(xctrl.inputs_delayed4) v(xctrl.inputs_delayed5) v(xctrl.inputs_delayed6) v(xctrl.inputs_delayed7)
+ v(xctrl.inputs_delayed8) v(xctrl.inputs_delayed9) v(xctrl.inputs_delayed10) v(xctrl.inputs_delayed11)
+ v(xctrl.inputs_delayed12) v(xctrl.inputs_delayed13)
+ v(ref1) v(ref3)
tran 20p 28n 0 20p
shell tclsh $ROOT/scripts/cpu_seconds.tcl

* Crossings come from vector arithmetic on neighbouring samples, because every
* meas prints a line that would be read as a figure. A missing edge gives 1 s.
let vdd = vecmax(v(vsup))
let vh = 0.9 * vdd
let vm = 0.5 * vdd
let vl = 0.1 * vdd
let last = length(time) - 1
let time_a = time[0, last - 1]
let time_b = time[1, last]
let failed = 0
let errors = 0

* FUNCTION
* Levels are checked over 0.2 ns at three points: write, read, write.
set ones_write = ( wwl5 wph wen1 sel dlb1 dlb3 dlb4 dlb6 dl0 dl2 dl5 dl7 pch_b al1 al3 )
set zeros_write = ( rwl5 wwl10 rwl10 rph wen0 selb dl1 dl3 dl4 dl6 dlb0 dlb2 dlb5 dlb7 al2 al4 )
set ones_read = ( rwl10 rph selb pch_b al2 al4 q2 q3 q4 q5 )
set zeros_read = ( wwl5 rwl5 wwl10 wph wen0 wen1 sel q0 q1 q6 q7 )
set ones_hold = ( q2 q3 q4 q5 )
set zeros_hold = ( q0 q1 q6 q7 )
let checks = vector(4)
let checks[0] = 5.5n
let checks[1] = 13.5n
let checks[2] = 21.5n
let checks[3] = 17.5n
let c = 0
while c < 4
  let at = (time ge checks[c]) * (time le checks[c] + 0.2n)
  if c = 1
    set ones = ( $ones_read )
    set zeros = ( $zeros_read )
  else
    if c = 3
      set ones = ( $ones_hold )
      set zeros = ( $zeros_hold )
    else
      set ones = ( $ones_write )
      set zeros = ( $zeros_write )
    end
  end
  foreach node $ones
    let low_point = vecmin(v($node) * at + 10 * (1 - at))
    if low_point < vh
      echo "ERROR check $&c: $node falls to $&low_point V"
      let errors = errors + 1
    end
  end
  foreach node $zeros
    let high_point = vecmax(v($node) * at)
    if high_point > vl
      echo "ERROR check $&c: $node rises to $&high_point V"
      let errors = errors + 1
    end
  end
  let c = c + 1
end

* LATCH ENABLE MARGIN
* After each falling CLK edge, the earliest move of a latch output or of
* PCH_B is taken from its 10% or 90% crossing, and compared with the last
* wordline crossing 10% of VDD on its way down.
set movers = ( xctrl.a0_latched xctrl.we_latched al1 al2 al3 al4 xctrl.d_latched0 xctrl.d_latched1 xctrl.d_latched2 xctrl.d_latched3 xctrl.d_latched4 xctrl.d_latched5 xctrl.d_latched6 xctrl.d_latched7 pch_b )
let margin = 1
let e = 0
while e < 3
  let fall = 6n + 8n * e
  let stop = fall + 3n
  if e = 1
    set wl = rwl10
  else
    set wl = wwl5
  end
  let from = fall
  let sig_a = v($wl)[0, last - 1]
  let sig_b = v($wl)[1, last]
  let hit = (sig_a gt vl) * (sig_b le vl) * (time_a ge from) * (time_b le stop)
  let cross = time_a + (vl - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))
  let wl_low = vecmin(cross * hit + (1 - hit))
  let first_move = 1
  let moved = 0
  foreach node $movers
    let sig_a = v($node)[0, last - 1]
    let sig_b = v($node)[1, last]
    let up = (sig_a lt vl) * (sig_b ge vl)
    let down = (sig_a gt vh) * (sig_b le vh)
    let span = (time_a ge from) * (time_b le stop)
    let up = up * span
    let down = down * span
    let t_up = vecmin((time_a + (vl - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - up))) * up + (1 - up))
    let t_down = vecmin((time_a + (vh - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - down))) * down + (1 - down))
    let t_move = min(t_up, t_down)
    if t_move < stop
      let moved = moved + 1
    end
    let first_move = min(first_move, t_move)
  end
  if (wl_low > stop) | (moved < 15)
    echo "ERROR edge $&e: $wl low at $&wl_low s, $&moved of 15 outputs moved"
    let failed = failed + 1
  else
    let margin = min(margin, first_move - wl_low)
  end
  let e = e + 1
end

* HOLD MARGIN
* Latch gates must be low before the next inputs, launched 0.1 ns after
* each rising edge, reach the latch D pins behind the hold delay cells.
set latch_inputs = ( xctrl.inputs_delayed0 xctrl.inputs_delayed1 xctrl.inputs_delayed2 xctrl.inputs_delayed3 xctrl.inputs_delayed4 xctrl.inputs_delayed5 xctrl.inputs_delayed6 xctrl.inputs_delayed7 xctrl.inputs_delayed8 xctrl.inputs_delayed9 xctrl.inputs_delayed10 xctrl.inputs_delayed11 xctrl.inputs_delayed12 xctrl.inputs_delayed13 )
let hold = 1
let e = 0
while e < 3
  let from = 2n + 8n * e
  let stop = from + 1n
  let span = (time_a ge from) * (time_b le stop)
  let sig_a = v(xctrl.le)[0, last - 1]
  let sig_b = v(xctrl.le)[1, last]
  let hit = (sig_a gt vm) * (sig_b le vm) * span
  let closed = vecmin((time_a + (vm - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))) * hit + (1 - hit))
  let arrival = 1
  foreach node $latch_inputs
    let sig_a = v($node)[0, last - 1]
    let sig_b = v($node)[1, last]
    let hit = ((sig_a - vm) * (sig_b - vm) le 0) * (sig_a ne sig_b) * span
    let arrival = min(arrival, vecmin((time_a + (vm - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))) * hit + (1 - hit)))
  end
  if (closed > stop) | (arrival > stop)
    echo "ERROR rising edge $&e: latch gate or input edge not found"
    let failed = failed + 1
  else
    let hold = min(hold, arrival - closed)
  end
  let e = e + 1
end

* GATE DELAY REFERENCE
let span = (time_a ge 6n) * (time_b le 8n)
let sig_a = v(ref1)[0, last - 1]
let sig_b = v(ref1)[1, last]
let hit = (sig_a lt vm) * (sig_b ge vm) * span
let t_ref1 = vecmin((time_a + (vm - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))) * hit + (1 - hit))
let sig_a = v(ref3)[0, last - 1]
let sig_b = v(ref3)[1, last]
let hit = (sig_a lt vm) * (sig_b ge vm) * span
let t_ref3 = vecmin((time_a + (vm - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))) * hit + (1 - hit))
if (t_ref1 > 8n) | (t_ref3 > 8n)
  echo "ERROR gate delay reference edge not found"
  let failed = failed + 1
end

* READ PATH
* CLK to RPH and to the read wordline, from the rising edge at 10 ns.
let span = (time_a ge 10n) * (time_b le 12n)
let rising = vector(3)
let n = 0
foreach node clk rph rwl10
  let sig_a = v($node)[0, last - 1]
  let sig_b = v($node)[1, last]
  let hit = (sig_a lt vm) * (sig_b ge vm) * span
  let rising[n] = vecmin((time_a + (vm - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))) * hit + (1 - hit))
  let n = n + 1
end
if vecmax(rising) > 12n
  echo "ERROR read path edge not found"
  let failed = failed + 1
end

if failed > 0
  echo "ctrl bench failed: $&failed measurements incomplete"
  quit 1
end

let ns = 1e9
let le_margin = margin * ns
let two_gates = (t_ref3 - t_ref1) * ns
let hold_margin = hold * ns
echo "function_errors = $&errors"
echo "le_margin_ns = $&le_margin"
echo "two_gates_ns = $&two_gates"
let clk_to_rph = (rising[1] - rising[0]) * ns
let clk_to_rwl = (rising[2] - rising[0]) * ns
echo "hold_margin_ns = $&hold_margin"
echo "clk_to_rph_ns = $&clk_to_rph"
echo "clk_to_rwl_ns = $&clk_to_rwl"
.endc
.end
