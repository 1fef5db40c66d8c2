column_mux: the column mux between two sense outputs, into a latch input

* SUPPLIES
VSUP vdd 0 {vdd}
VSS vss 0 0

* SENSE OUTPUTS
* Two read ports with their precharge off turn kit-driven RBL levels into
* SO0 and SO1, so the mux sees the real sense inverters as its sources.
VHIGH high vss {vdd}
VRBL0 rbl0_src vss PWL(0 {vdd} 5n {vdd} 5.08n 0 15n 0 15.08n {vdd})
VRBL1 rbl1_src vss PWL(0 0 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0)
VSEL sel_src vss PWL(0 0 10n 0 10.08n {vdd})
XBRBL0 rbl0 rbl0_src vdd vss sg13g2_buf_2
XBRBL1 rbl1 rbl1_src vdd vss sg13g2_buf_2
XBSEL sel sel_src vdd vss sg13g2_buf_2
XBSELB selb sel_src vdd vss sg13g2_inv_2
XRD0 rbl0 high so0 vdd vss cambra_rdport
XRD1 rbl1 high so1 vdd vss cambra_rdport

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
.endc
.end
