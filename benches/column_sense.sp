column_sense: trip of the sense inverter for candidate widths

VSUP vdd 0 {vdd}
VIN in 0 0

* PMOS 0.30 um, NMOS 0.15 to 0.60 um
XP1 o1 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XN1 o1 in 0 0 sg13_lv_nmos w=0.15u l=0.13u
XP2 o2 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XN2 o2 in 0 0 sg13_lv_nmos w=0.30u l=0.13u
XP3 o3 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XN3 o3 in 0 0 sg13_lv_nmos w=0.45u l=0.13u
XP4 o4 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XN4 o4 in 0 0 sg13_lv_nmos w=0.60u l=0.13u

.control
set num_threads=1
dc VIN 0 1.4 0.002
shell tclsh $ROOT/scripts/cpu_seconds.tcl
let index = vector(length(v(in)))
let count = length(v(in))
let supply = v(vdd)[0]
let n = 1
while n <= 4
  let output = v(o$&n)
  let hit = output le v(in)
  let k = count - vecmax(hit*(count - index))
  if (k ge count) or (k lt 1)
    echo "column_sense: no trip for candidate $&n"
    quit 1
  end
  let km = k - 1
  let gap = output - v(in)
  let trip = v(in)[km] + (v(in)[k] - v(in)[km])*gap[km]/(gap[km] - gap[k])
  let ratio = trip/supply
  if n eq 1
    echo "trip_n015_ratio = $&ratio"
  end
  if n eq 2
    echo "trip_n030_ratio = $&ratio"
  end
  if n eq 3
    echo "trip_n045_ratio = $&ratio"
  end
  if n eq 4
    echo "trip_n060_ratio = $&ratio"
  end
  let n = n + 1
end
.endc
.end
