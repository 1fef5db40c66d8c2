Cambra row decoder, every row on both phases

* SUPPLIES
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.5
VDEC vdec 0 {vdd}
RDEC vdec VDEC 0.5
VGND VSS 0 0

* STIMULUS
* Rows walk 0 to 15 with WPH and again with RPH, one row per 4 ns. The address
* moves 0.1 ns into each cycle and the phase is high from 1.0 to 2.5 ns.
VA1 sa1 0 PULSE(0 {vdd} 4.1n 50p 50p 3.95n 8n)
VA2 sa2 0 PULSE(0 {vdd} 8.1n 50p 50p 7.95n 16n)
VA3 sa3 0 PULSE(0 {vdd} 16.1n 50p 50p 15.95n 32n)
VA4 sa4 0 PULSE(0 {vdd} 32.1n 50p 50p 31.95n 64n)
VPH sph 0 PULSE(0 {vdd} 1n 50p 50p 1.45n 4n)
VWW sww 0 PWL(0 {vdd} 64.1n {vdd} 64.15n 0)
VWR swr 0 PWL(0 0 64.1n 0 64.15n {vdd} 128.1n {vdd} 128.15n 0)

XBA1 A1 sa1 VDD VSS sg13g2_buf_1
XBA2 A2 sa2 VDD VSS sg13g2_buf_1
XBA3 A3 sa3 VDD VSS sg13g2_buf_1
XBA4 A4 sa4 VDD VSS sg13g2_buf_1
XGW wg sph sww VDD VSS sg13g2_and2_1
XGR rg sph swr VDD VSS sg13g2_and2_1
XBW WPH wg VDD VSS sg13g2_buf_4
XBR RPH rg VDD VSS sg13g2_buf_4

* CONTROL WIRES
* The macro's own estimates. Mux and data nets are not in this bench and are tied off.
.include ../cells/cambra.sp
XWIRES A1 A2 A3 A4 WPH RPH VSS VSS RWLR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS cambra_wires

* DECODER
XDEC A1 A2 A3 A4 WPH RPH
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLR VDEC VSS cambra_decoder

* WORDLINE LOADS
* Every wordline carries a row of the cell's own gates and its wire, as in the array.
.include ../build/loads/cambra_wires.sp
XLW0 WWL0 VSS cambra_wwl_load
XLW1 WWL1 VSS cambra_wwl_load
XLW2 WWL2 VSS cambra_wwl_load
XLW3 WWL3 VSS cambra_wwl_load
XLW4 WWL4 VSS cambra_wwl_load
XLW5 WWL5 VSS cambra_wwl_load
XLW6 WWL6 VSS cambra_wwl_load
XLW7 WWL7 VSS cambra_wwl_load
XLW8 WWL8 VSS cambra_wwl_load
XLW9 WWL9 VSS cambra_wwl_load
XLW10 WWL10 VSS cambra_wwl_load
XLW11 WWL11 VSS cambra_wwl_load
XLW12 WWL12 VSS cambra_wwl_load
XLW13 WWL13 VSS cambra_wwl_load
XLW14 WWL14 VSS cambra_wwl_load
XLW15 WWL15 VSS cambra_wwl_load
XLR0 RWL0 VSS cambra_rwl_load
XLR1 RWL1 VSS cambra_rwl_load
XLR2 RWL2 VSS cambra_rwl_load
XLR3 RWL3 VSS cambra_rwl_load
XLR4 RWL4 VSS cambra_rwl_load
XLR5 RWL5 VSS cambra_rwl_load
XLR6 RWL6 VSS cambra_rwl_load
XLR7 RWL7 VSS cambra_rwl_load
XLR8 RWL8 VSS cambra_rwl_load
XLR9 RWL9 VSS cambra_rwl_load
XLR10 RWL10 VSS cambra_rwl_load
XLR11 RWL11 VSS cambra_rwl_load
XLR12 RWL12 VSS cambra_rwl_load
XLR13 RWL13 VSS cambra_rwl_load
XLR14 RWL14 VSS cambra_rwl_load
XLR15 RWL15 VSS cambra_rwl_load
* the control logic's LE NOR and PCH_B gate on the replica
XLE le_b CLKDUMMY RWLR VDD VSS sg13g2_nor2_1
XPC pch_b RWLR CLKDUMMY VDD VSS sg13g2_or2_1
VCLKD CLKDUMMY 0 0

.control
set num_threads=1
save v(vsup) v(WPH) v(RPH) v(RWLR) i(VDEC)
+ v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
+ v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
+ v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7)
+ v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15)
tran 50p 140n
shell tclsh $ROOT/scripts/cpu_seconds.tcl

* Crossings come from vector arithmetic on neighbouring samples, because every
* meas prints a line that would be read as a figure. A missing edge gives -1.
let vdd = vecmax(v(vsup))
let last = length(time) - 1
let time_a = time[0, last - 1]
let time_b = time[1, last]
let vh = 0.9 * vdd
let vm = 0.5 * vdd
let vl = 0.1 * vdd
let period = 4n
let failed = 0
let errors = 0
let w_rise = 0
let w_fall = 0
let w_tr = 0
let w_tf = 0
let r_rise = 0
let r_fall = 0
let r_tr = 0
let r_tf = 0
let lag = 1

let k = 0
while k < 32
  let row = k % 16
  let start = k * period
  let stop = start + period
  let window = (time ge start) * (time le stop)
  if k < 16
    set phase = WPH
    set own = WWL
    set other = RWL
  else
    set phase = RPH
    set own = RWL
    set other = WWL
  end

* SELECTION
  let j = 0
  while j < 16
    let top = vecmax(v($other$&j) * window)
    if top > vl
      echo "ERROR cycle $&k: $other$&j reaches $&top V"
      let errors = errors + 1
    end
    let top = vecmax(v($own$&j) * window)
    if j = row
      if top < vh
        echo "ERROR cycle $&k: $own$&j reaches only $&top V"
        let errors = errors + 1
      end
    else
      if top > vl
        echo "ERROR cycle $&k: $own$&j reaches $&top V"
        let errors = errors + 1
      end
    end
    let j = j + 1
  end

* EDGES
* 0 to 3 rising from 0.5 ns, 4 to 8 falling from 2.0 ns.
  set wl = "$own$&row"
  let m = 0
  while m < 9
    if m = 0
      set sig = $phase
      let level = vm
    end
    if m = 1
      set sig = $wl
      let level = vm
    end
    if m = 2
      let level = vl
    end
    if m = 3
      let level = vh
    end
    if m = 4
      set sig = $phase
      let level = vm
    end
    if m = 5
      set sig = $wl
      let level = vm
    end
    if m = 6
      let level = vh
    end
    if m = 7
      let level = vl
    end
    if m = 8
      set sig = RWLR
      let level = vm
    end
    let sig_a = v($sig)[0, last - 1]
    let sig_b = v($sig)[1, last]
    if m < 4
      let from = start + 0.5n
      let hit = (sig_a lt level) * (sig_b ge level)
    else
      let from = start + 2n
      let hit = (sig_a gt level) * (sig_b le level)
    end
    let hit = hit * (time_a ge from) * (time_b le stop)
    let cross = time_a + (level - sig_a) * (time_b - time_a) / (sig_b - sig_a + (1 - hit))
    let edge = vecmin(cross * hit + (1 - hit))
    if edge > stop
      let edge = -1
    end
    let e$&m = edge
    let m = m + 1
  end

  if (e0 < 0) | (e1 < 0) | (e2 < 0) | (e3 < 0) | (e4 < 0) | (e5 < 0) | (e6 < 0) | (e7 < 0) | (e8 < 0)
    echo "ERROR cycle $&k: an edge of $phase, $wl or RWLR was not found"
    let failed = failed + 1
  else
    if k < 16
      let w_rise = max(w_rise, e1 - e0)
      let w_fall = max(w_fall, e5 - e4)
      let w_tr = max(w_tr, e3 - e2)
      let w_tf = max(w_tf, e7 - e6)
    else
      let r_rise = max(r_rise, e1 - e0)
      let r_fall = max(r_fall, e5 - e4)
      let r_tr = max(r_tr, e3 - e2)
      let r_tf = max(r_tf, e7 - e6)
    end
    let lag = min(lag, e8 - e7)
  end
  let k = k + 1
end

* STANDBY CURRENT
let idle = -i(VDEC)[last]

if failed > 0
  echo "decoder bench failed: $&failed cycles without a complete measurement"
  quit 1
end

let ns = 1e9
let wwl_rise = w_rise * ns
let wwl_fall = w_fall * ns
let wwl_tr = w_tr * ns
let wwl_tf = w_tf * ns
let rwl_rise = r_rise * ns
let rwl_fall = r_fall * ns
let rwl_tr = r_tr * ns
let rwl_tf = r_tf * ns
let replica_lag = lag * ns
let standby = idle * 1e9
echo "select_errors = $&errors"
echo "wwl_delay_rise_ns = $&wwl_rise"
echo "wwl_delay_fall_ns = $&wwl_fall"
echo "wwl_rise_time_ns = $&wwl_tr"
echo "wwl_fall_time_ns = $&wwl_tf"
echo "rwl_delay_rise_ns = $&rwl_rise"
echo "rwl_delay_fall_ns = $&rwl_fall"
echo "rwl_rise_time_ns = $&rwl_tr"
echo "rwl_fall_time_ns = $&rwl_tf"
echo "replica_lag_ns = $&replica_lag"
echo "standby_na = $&standby"
.endc
.end
