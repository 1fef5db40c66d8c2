# LOCK THE SIMULATED NETLIST
# Every cell of the netlist that the transistor benches simulate is marked
# dont_touch, so no repair resizes or removes it, and so are the nets that CLK
# and RWLR reach before a latch, so no buffer is put on the clock path.
proc clock_path_cone { block port_names } {
  set nets {}
  foreach name $port_names {
    lappend nets [[$block findBTerm $name] getNet]
  }
  set insts {}
  set seen {}
  while { [llength $nets] > 0 } {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if { [dict exists $seen [$net getName]] } {
      continue
    }
    dict set seen [$net getName] $net
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      if { [$iterm getIoType] != "INPUT" || [lsearch -exact $insts $inst] >= 0 } {
        continue
      }
      # latches end the path
      if { [regexp {^sg13g2_(dl[hl]|df|sdf)} [[$inst getMaster] getName]] } {
        continue
      }
      lappend insts $inst
      foreach out [$inst getITerms] {
        if { [$out getIoType] == "OUTPUT" && [$out getNet] != "NULL" } {
          lappend nets [$out getNet]
        }
      }
    }
  }
  return [list $insts [dict values $seen]]
}

set block [ord::get_db_block]

# global_connect skips cells marked dont_touch (ODB-0383), so the supplies
# are connected before the lock
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

lassign [clock_path_cone $block {CLK RWLR}] cone_insts cone_nets

foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net $cone_nets {
  $net setDoNotTouch 1
}

puts "Locked [llength [$block getInsts]] cells and [llength $cone_nets] clock-path nets"
foreach inst $cone_insts {
  puts "  clock path: [$inst getName] [[$inst getMaster] getName]"
}
