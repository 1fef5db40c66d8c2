set bench logic_bench
source [file join [file dirname [info script]] command.tcl]

proc tail_of {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-9 end] \n]
}

# SETTINGS
# The stage figures are the bench's own stimulus, not measured ones. They give a read access
# of 3.0 ns inside the 10 ns high phase of the 50 MHz clock.
set vdd 1.2
set seed 7
set cycles 10000
set stages {
    t_clock_ns 0.5  t_wordline_ns 0.6  c_rbl_ff 10  v_trip_v 0.6  i_read_ua 15
    t_sense_ns 0.9  t_mux_ns 0.15  t_latch_ns 0.45
    i_core_na 0.011  i_wbl_na 0.005  i_wblb_na 0.005  i_rbl_na 0.014
    i_rdport_na 0.6  i_wrport_na 0.025  i_periphery_na 1035  v_hold_min_v 0.6
}

# FOLDERS AND TOOLS
foreach path {model/cambra.sv model/tb_logic.sv model/tb_reset.sv rtl/cambra_ctrl.sv} {
    if {![file readable $path]} {
        fail "$path is missing (the bench runs from the project root)"
    }
}
set netlist build/ctrl/cambra_ctrl.v
if {![file readable $netlist]} {
    fail "$netlist is missing (make ctrl writes it)"
}
if {[file mtime $netlist] < [file mtime rtl/cambra_ctrl.sv]} {
    puts "note: $netlist is older than rtl/cambra_ctrl.sv"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/logic_bench
}
file mkdir $folder

# Icarus 12 leaves the delayed inputs of the kit latches undriven, so the gate-level control
# would stay unknown there. Version 13 or later is required.
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
    if {[catch {exec $tool -V 2>@1} banner] || ![regexp {version (\d+)\.} $banner -> major]} {
        fail "$tool -V gave no version"
    }
    if {$major < 13} {
        fail "$tool is version $major, and the bench needs Icarus 13 or later"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set udp [file join $kit sg13g2_udp.v]
foreach path [list [file join $kit sg13g2_stdcell.v] $udp] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

# KIT CELLS
source [file join [file dirname [info script]] kit_verilog.tcl]
set cells [kit_verilog_copy $kit $folder]

# COMPILE
# The gate-level control also needs the kit's primitives for its latches.
proc compile {name top control extra} {
    global folder cells
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    file delete -force $program
    set sources [concat [list model/cambra.sv model/$top.sv $control $cells] $extra]
    if {[catch {exec iverilog -g2012 -o $program -s $top {*}$sources >& $log}]} {
        fail "iverilog failed on $name ($log):\n[tail_of $log]"
    }
    if {![file exists $program]} {
        fail "iverilog wrote no $program"
    }
    return $program
}

set programs [list \
    logic_rtl [compile logic_rtl tb_logic rtl/cambra_ctrl.sv {}] \
    reset_rtl [compile reset_rtl tb_reset rtl/cambra_ctrl.sv {}] \
    logic_gates [compile logic_gates tb_logic $netlist $udp] \
    reset_gates [compile reset_gates tb_reset $netlist $udp]]

# SIMULATE
set plusargs [list +vdd=$vdd +seed=$seed +cycles=$cycles]
foreach {name value} $stages {
    lappend plusargs +$name=$value
}

proc simulate {name program} {
    global folder plusargs
    set log [file join $folder $name.log]
    file delete -force $log
    if {[catch {exec vvp -n $program {*}$plusargs >& $log}]} {
        fail "vvp failed on $name ($log):\n[tail_of $log]"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# STRICT READ
# Every line must be known, and the summary must appear exactly once, so a run that stops
# early can never report a count of zero.
set failures 0
set unknown 0
foreach {name program} $programs {
    set summaries 0
    foreach line [simulate $name $program] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^tb_logic: reads (\d+) checks (\d+) failures (\d+) order (\d+) lost (\d+)$} $line -> reads checks count order lost]} {
            if {$checks < $cycles} {
                fail "$name made $checks checks, fewer than the $cycles random cycles"
            }
            if {$lost == 0} {
                fail "$name read no word after a lost retention"
            }
            incr failures [expr {$count + $order}]
            puts "$name: $reads reads ($lost of lost words), $checks checks of Q, $count failed, $order moves out of order"
            incr summaries
        } elseif {[regexp {^tb_reset: control_unknown (\d+) output_unknown (\d+) mismatches (\d+) q ([01xz]{8})$} \
                       $line -> control output count q]} {
            incr unknown [expr {$control + $output}]
            incr failures $count
            puts "$name: $control unknown control bits after the low phase, Q $q after a write and a read"
            incr summaries
        } elseif {[regexp {^tb_logic: Q is [0-9a-fxzXZ]{2} at [0-9.]+ ns, expected [0-9a-fxzXZ]{2}$} $line] ||
                  [regexp {^tb_logic: (a latch output|PCH_B) moved at [0-9.]+ ns with CLK [01xz] and RWLR [01xz]$} $line]} {
            puts "$name: [string range $line 10 end]"
        } else {
            fail "$name printed a line the bench does not know: $line"
        }
    }
    if {$summaries != 1} {
        fail "$name printed $summaries summaries, expected one"
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "cpu_s = [cpu_seconds]"
