# Run as: tclsh scripts/flow_ctrl.tcl (from the project root)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set bench flow_ctrl
source [file join $root benches command.tcl]

proc figure { name value } {
  if { [string is integer -strict $value] } {
    puts "$name = $value"
  } else {
    puts [format "%s = %.4f" $name $value]
  }
}

foreach name {FLOW_HOME PDK_ROOT} {
  if { ![info exists ::env($name)] } {
    fail "$name is not set"
  }
}
if { [info exists ::env(SIGNOFF_DIR)] } {
  set run [file normalize $::env(SIGNOFF_DIR)]
} else {
  set run [file join $root build flow]
}
set ::env(TMPDIR) /tmp
if { ![info exists ::env(NUM_CORES)] } {
  set ::env(NUM_CORES) 2
}

set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners [dict create \
  slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# NETLIST AND FLOW
# The flow starts from the simulated netlist, and every run starts clean
# because make does not see a change of the hooks.
file mkdir $run
foreach folder {logs objects reports results} {
  file delete -force [file join $run $folder ihp-sg13g2 cambra_ctrl]
}
if { [catch {exec make ctrl >& [file join $run ctrl.log]}] } {
  fail "make ctrl failed, see [file join $run ctrl.log]"
}
set flow_log [file join $run flow.log]
set command [list make -f $::env(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run]
if { [catch {exec {*}$command >& $flow_log}] } {
  catch {exec tail -n 20 $flow_log} tail
  fail "flow failed, see $flow_log\n$tail"
}

set results [file join $run results ihp-sg13g2 cambra_ctrl base]
set logs [file join $run logs ihp-sg13g2 cambra_ctrl base]
foreach name {6_final.odb 6_final.sdc 6_final.v} {
  if { ![file exists [file join $results $name]] } {
    fail "the flow wrote no $name"
  }
}

proc read_text { path } {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# ROUTED VIOLATIONS
set violations ""
set route_log [file join $logs 5_2_route.log]
if { [file exists $route_log] } {
  foreach {line count} [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} [read_text $route_log]] {
    set violations $count
  }
}
set route_json [file join $logs 5_2_route.json]
if { $violations eq "" && [file exists $route_json] } {
  regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read_text $route_json] -> violations
}
if { $violations eq "" } {
  fail "no violation count in 5_2_route.log or 5_2_route.json"
}

# The derate must come through the flow's write_sdc
set sdc [read_text [file join $results 6_final.sdc]]
if { ![regexp {set_timing_derate -early 0\.950*\s} $sdc] || ![regexp {set_timing_derate -late 1\.050*\s} $sdc] } {
  fail "6_final.sdc lost the 5% timing derate"
}

# TIMING, ONE CORNER AT A TIME
# OpenSTA borrows at a transparent latch and then reports zero slack at its D
# pin. A latch's setup is taken at its closing edge instead, that is, its slack
# plus what it could still borrow.
set sta_script {
  read_liberty @LIB@
  read_db @ODB@
  if { [file exists @SPEF@] } {
    read_spef @SPEF@
  }
  read_sdc @SDC@
  set_propagated_clock [all_clocks]

  # Path ends are freed by the next search, so they are read out first.
  set setup 1e30
  set latch_pins {}
  set ends 0
  foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    incr ends
    if { [$path_end is_latch_check] } {
      lappend latch_pins [get_full_name [$path_end pin]]
    } else {
      set setup [expr { min($setup, [$path_end slack] * 1e9) }]
    }
  }

  set borrow 0
  foreach pin $latch_pins {
    sta::redirect_string_begin
    report_checks -path_delay max -to $pin -endpoint_path_count 8 -digits 4
    set report [sta::redirect_string_end]
    foreach path [lrange [split [string map [list Startpoint: \x01] $report] \x01] 1 end] {
      if { ![regexp {(-?[\d.]+)\s+slack} $path -> slack] ||
           ![regexp {max time borrow\s+(-?[\d.]+)} $path -> most] ||
           ![regexp {actual time borrow\s+(-?[\d.]+)} $path -> borrowed] } {
        puts "figure error 1"
        exit
      }
      set setup [expr { min($setup, $slack + $most - $borrowed) }]
      set borrow [expr { max($borrow, $borrowed) }]
    }
  }

  set hold 1e30
  foreach path_end [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1] {
    set hold [expr { min($hold, [$path_end slack] * 1e9) }]
  }

  set unconstrained 0
  foreach path_end [find_timing_paths -path_delay max -unconstrained -group_path_count 100000 -endpoint_path_count 1] {
    if { [$path_end is_unconstrained] } {
      incr unconstrained
    }
  }

  puts "figure ends $ends"
  puts "figure setup $setup"
  puts "figure hold $hold"
  puts "figure borrow $borrow"
  puts "figure unconstrained $unconstrained"
}

set worst [dict create setup 1e30 hold 1e30 borrow 0 unconstrained 0]
foreach {corner lib} $corners {
  set script [string map [list @LIB@ $lib @ODB@ [file join $results 6_final.odb] \
    @SPEF@ [file join $results 6_final.spef] @SDC@ [file join $results 6_final.sdc]] $sta_script]
  set script_file [file join $run sta_$corner.tcl]
  set channel [open $script_file w]
  puts $channel $script
  close $channel
  if { [catch {exec openroad -no_init -no_splash -exit $script_file 2>@1} output] } {
    fail "timing at $corner failed\n$output"
  }
  set channel [open [file join $run sta_$corner.log] w]
  puts $channel $output
  close $channel
  set found [dict create]
  foreach {line name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} $output] {
    dict set found $name $value
  }
  if { [dict exists $found error] } {
    fail "a latch report at $corner could not be read"
  }
  foreach name {ends setup hold borrow unconstrained} {
    if { ![dict exists $found $name] || ![string is double -strict [dict get $found $name]] } {
      fail "no $name figure at $corner"
    }
  }
  if { [dict get $found ends] == 0 || [dict get $found setup] >= 1e29 || [dict get $found hold] >= 1e29 } {
    fail "no timed path at $corner"
  }
  dict set per_corner $corner $found
  dict set worst setup [expr { min([dict get $worst setup], [dict get $found setup]) }]
  dict set worst hold [expr { min([dict get $worst hold], [dict get $found hold]) }]
  dict set worst borrow [expr { max([dict get $worst borrow], [dict get $found borrow]) }]
  dict set worst unconstrained [expr { max([dict get $worst unconstrained], [dict get $found unconstrained]) }]
}

# CLOCK PATH AGAINST THE SIMULATED NETLIST
# A cell of the routed clock path counts as added unless the simulated netlist
# has one of the same name, master and connections.
proc read_cells { path } {
  set text [regsub -all {\(\*[^*]*\*\)} [read_text $path] ""]
  set text [regsub -all {//[^\n]*} $text ""]
  set cells [dict create]
  foreach statement [split $text ";"] {
    if { ![regexp {^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$} $statement -> master name body] } {
      continue
    }
    set pins [dict create]
    foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
      dict set pins $pin [string trimleft $net "\\"]
    }
    dict set cells [string trimleft $name "\\"] [dict create master $master pins $pins]
  }
  return $cells
}

proc clock_path { cells } {
  set nets {CLK RWLR}
  set seen {}
  set path [dict create]
  while { [llength $nets] > 0 } {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if { [lsearch -exact $seen $net] >= 0 } {
      continue
    }
    lappend seen $net
    dict for {name cell} $cells {
      set master [dict get $cell master]
      if { [dict exists $path $name] || [regexp {^sg13g2_(dl[hl]|df|sdf)} $master] } {
        continue
      }
      set loads 0
      dict for {pin pin_net} [dict get $cell pins] {
        if { $pin_net eq $net && $pin ni {X Y Q Q_N L_HI L_LO} } {
          set loads 1
        }
      }
      if { !$loads } {
        continue
      }
      dict set path $name $cell
      dict for {pin pin_net} [dict get $cell pins] {
        if { $pin in {X Y} } {
          lappend nets $pin_net
        }
      }
    }
  }
  return $path
}

proc same_cell { cell other } {
  if { [dict get $cell master] ne [dict get $other master] } {
    return 0
  }
  set pins [dict get $cell pins]
  set other_pins [dict get $other pins]
  if { [dict size $pins] != [dict size $other_pins] } {
    return 0
  }
  dict for {pin net} $pins {
    if { ![dict exists $other_pins $pin] || [dict get $other_pins $pin] ne $net } {
      return 0
    }
  }
  return 1
}

set reference [file join $root build ctrl cambra_ctrl.v]
set simulated [clock_path [read_cells $reference]]
set routed [clock_path [read_cells [file join $results 6_final.v]]]
if { [dict size $simulated] == 0 || [dict size $routed] == 0 } {
  fail "no clock path found in $reference or 6_final.v"
}
set added {}
dict for {name cell} $routed {
  if { ![dict exists $simulated $name] || ![same_cell $cell [dict get $simulated $name]] } {
    lappend added "$name ([dict get $cell master])"
  }
}
set removed {}
dict for {name cell} $simulated {
  if { ![dict exists $routed $name] || ![same_cell $cell [dict get $routed $name]] } {
    lappend removed "$name ([dict get $cell master])"
  }
}
puts stderr "clock path: [dict size $routed] cells routed, [dict size $simulated] simulated"
foreach cell $added {
  puts stderr "clock path, not simulated: $cell"
}
foreach cell $removed {
  puts stderr "clock path, simulated but not routed: $cell"
}

# FIGURES
figure setup_slack_ns [dict get $worst setup]
figure hold_slack_ns [dict get $worst hold]
figure violations $violations
foreach corner [dict keys $corners] {
  figure setup_slack_${corner}_ns [dict get $per_corner $corner setup]
  figure hold_slack_${corner}_ns [dict get $per_corner $corner hold]
  figure borrow_${corner}_ns [dict get $per_corner $corner borrow]
}
figure borrow_ns [dict get $worst borrow]
figure unconstrained_endpoints [dict get $worst unconstrained]
figure clock_path_cells_added [llength $added]
figure clock_path_cells_removed [llength $removed]
puts "cpu_s = [cpu_seconds]"
