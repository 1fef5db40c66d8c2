#!/usr/bin/env tclsh
# Types out the whole-macro benches benches/readwrite.sp, readwrite_descending.sp, checkerboard.sp,
# read_access.sp, read_path.sp, supply_current.sp, typical_short.sp and random_sequence.sp from one
# harness and an access list for each.

set root [file dirname [file dirname [file normalize [info script]]]]
set bits 8
set words 32

# TIMING (ns)
set start 10.0         ;# first rising edge, after one low phase with defined inputs
set edge 0.1           ;# PWL ramp
set launch 0.1         ;# inputs change this long after each rising edge
set sample_before 1.0  ;# Q is sampled this long before the next rising edge
set retention_slot 160.0
set start_word 0x00    ;# every word of cells/cambra_start.ic

# ACCESS LISTS
# Each entry is {W address data}, {R address} or {RET}; a read's expected word comes from the
# words written before it.

proc ascending {} {
    set list {}
    for {set word 0} {$word < $::words} {incr word} { lappend list $word }
    return $list
}

proc descending {} { lreverse [ascending] }

# Distinct data for every word, and bitwise inverse data on each A[0] pair so that D flips
# between the two writes of a pair.
proc distinct_word {word} {
    set base [expr {(($word / 2) * 0x25 + 0x13) & 0x7f}]
    expr {$word % 2 ? (~$base & 0xff) : $base}
}

proc checkerboard_word {word} {
    expr {((($word >> 1) ^ $word) & 1) ? 0xff : 0x00}
}

# Every word written with its own data and read back, in each address order. The two orders run
# as two benches so that neither sets the tail of a whole run.
proc readwrite_list {} {
    set list {}
    foreach word [ascending] { lappend list [list W $word [distinct_word $word]] }
    foreach word [ascending] { lappend list [list R $word] }
    return $list
}

proc readwrite_descending_list {} {
    set list {}
    foreach word [descending] { lappend list [list W $word [expr {~[distinct_word $word] & 0xff}]] }
    foreach word [descending] { lappend list [list R $word] }
    return $list
}

proc checkerboard_list {} {
    set list {}
    foreach word [ascending] { lappend list [list W $word [checkerboard_word $word]] }
    lappend list RET
    foreach word [ascending] { lappend list [list R $word] }
    foreach word [descending] { lappend list [list W $word [expr {~[checkerboard_word $word] & 0xff}]] }
    lappend list RET
    foreach word [ascending] { lappend list [list R $word] }
    return $list
}

# The far row is row 15 (words 30 and 31, both columns). Every timed read flips all eight
# outputs, one for each column and data value.
proc read_access_list {} {
    list {W 30 0x00} {W 31 0xff} {R 30} {R 31} {W 30 0xff} {W 31 0x00} {R 31} {R 30} {W 30 0x00} {R 30}
}
set timed(read_access) {3 6 7 9}

proc supply_current_list {} {
    set list {}
    for {set cycle 0} {$cycle < 12} {incr cycle} {
        set word [expr {($cycle * 7 + 3) % $::words}]
        if {$cycle % 2 == 0} {
            lappend list [list W $word [distinct_word $word]]
        } else {
            lappend list [list R [expr {(($cycle - 1) * 7 + 3) % $::words}]]
        }
    }
    return $list
}
set average(supply_current) {2 12}

# Two words of row 0 and two of row 15, both columns of each pair, written and read back. Reads
# alternate between a word and its inverse, so every output moves on every read.
proc typical_short_list {} {
    set list {}
    foreach word {0 1 30 31} { lappend list [list W $word [distinct_word $word]] }
    foreach word {0 1 30 31} { lappend list [list R $word] }
    return $list
}

# RANDOM SEQUENCE
# Seeded draws from a 32-bit linear congruential generator (the constants of Numerical Recipes),
# so that the sequence is the same on every machine and Tcl version.
set random_seed 1
set random_cycles 24

proc draw {bound} {
    global random_state
    set random_state [expr {($random_state * 1664525 + 1013904223) & 0xffffffff}]
    expr {(($random_state >> 16) * $bound) >> 16}
}

# Blocks of one word, or of a word and its interleaved neighbour (A0 toggled), each written with
# random data. A word that still holds unread data is read before it is written again, a block is
# read back at once or left for later, and the sequence ends by reading every word not yet read,
# so every write is read back before it is overwritten.
proc random_sequence_list {} {
    global random_seed random_cycles random_state words
    set random_state $random_seed
    set list {}
    set unread {}
    set at_once 0
    set interleaved 0
    while {[llength $list] < $random_cycles} {
        set word [draw $words]
        set block [expr {[draw 2] ? [list $word [expr {$word ^ 1}]] : [list $word]}]
        foreach target $block {
            if {$target in $unread} {
                lappend list [list R $target]
                set unread [lsearch -all -inline -not -exact $unread $target]
            }
        }
        foreach target $block {
            lappend list [list W $target [draw 256]]
            lappend unread $target
        }
        if {[draw 2]} {
            foreach target $block {
                lappend list [list R $target]
                set unread [lsearch -all -inline -not -exact $unread $target]
            }
            incr at_once
            if {[llength $block] == 2} { incr interleaved }
        }
    }
    foreach word $unread { lappend list [list R $word] }
    if {!$at_once || !$interleaved} {
        error "random sequence: seed $random_seed reads no block back at once, or no interleaved pair"
    }
    return $list
}

# SCHEDULE
# Turns an access list into PWL corners, read samples and expected words.
proc schedule {accesses period {blank ""}} {
    global start edge launch sample_before retention_slot bits
    array set memory {}
    if {$blank ne ""} {
        for {set word 0} {$word < $::words} {incr word} { set memory($word) $blank }
    }
    set time $start
    set clock [list 0 0]
    set vdda [list 0 vdd]
    set inputs(WE) {}
    for {set a 0} {$a < 5} {incr a} { set inputs(A$a) {} }
    for {set b 0} {$b < $bits} {incr b} { set inputs(D$b) {} }
    set reads {}
    set cycles {}
    set data {}
    set index 0
    set state [dict create WE 0 A 0 D 0]
    set first 1

    foreach access $accesses {
        set op [lindex $access 0]
        switch -- $op {
            W { set state [dict create WE 1 A [expr {[lindex $access 1]}] D [expr {[lindex $access 2]}]] }
            R { set state [dict create WE 0 A [expr {[lindex $access 1]}] D [dict get $state D]] }
            RET {}
            default { error "unknown access $access" }
        }

        # inputs for this slot, launched after the previous rising edge
        set change [expr {$first ? 0.0 : $time - $period + $launch}]
        if {$op ne "RET"} {
            set values [list WE [dict get $state WE]]
            for {set a 0} {$a < 5} {incr a} {
                lappend values A$a [expr {([dict get $state A] >> $a) & 1}]
            }
            for {set b 0} {$b < $bits} {incr b} {
                lappend values D$b [expr {([dict get $state D] >> $b) & 1}]
            }
            foreach {name value} $values { lappend inputs($name) [list $change $value] }
        }
        set first 0

        if {$op eq "RET"} {
            set down [expr {$time + 5.0}]
            set up [expr {$time + 125.0}]
            lappend vdda $down vdd [expr {$down + 20.0}] vret $up vret [expr {$up + 20.0}] vdd
            set time [expr {$time + $retention_slot}]
            continue
        }

        lappend clock [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] 1
        lappend clock [expr {$time + $period / 2 - $edge / 2}] 1 [expr {$time + $period / 2 + $edge / 2}] 0
        lappend cycles [list $index $op $time [dict get $state A]]
        lappend data [dict get $state D]

        if {$op eq "W"} {
            set memory([dict get $state A]) [dict get $state D]
        } else {
            set word [dict get $state A]
            if {![info exists memory($word)]} { error "read of word $word before any write" }
            lappend reads [list $index [expr {$time + $period - $sample_before}] $memory($word) $word]
        }
        set time [expr {$time + $period}]
        incr index
    }
    dict create clock $clock vdda $vdda inputs [array get inputs] reads $reads cycles $cycles data $data \
        stop [expr {$time + 2.0}]
}

# DECK TEXT
proc pwl {name node corners} {
    set words [list $name $node 0 PWL(]
    foreach {time value} $corners {
        lappend words [format "%.3fn" $time] [expr {$value in {0 1} ? ($value ? "{vdd}" : "0") : "{$value}"}]
    }
    lappend words )
    wrap $words
}

proc digital_corners {changes} {
    set corners {}
    set last ""
    foreach change $changes {
        lassign $change time value
        if {$last eq ""} {
            lappend corners 0 $value
        } elseif {$value != $last} {
            lappend corners $time $last [expr {$time + $::edge}] $value
        }
        set last $value
    }
    return $corners
}

proc wrap {words} {
    set lines {}
    set line [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    join $lines "\n"
}

proc range {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} { lappend names $prefix$i }
    return $names
}

# Bit-counting benches drive each input from a PWL source behind the output resistance of a kit
# buffer and load each Q with the next stage's input, all off the macro's supply. The timing bench
# keeps kit buffers and load flops, on a bench supply of their own.
# The bit-counting benches keep trtol=2. At the default the checkerboard at ss and sf, 1.08 V
# stopped with 'Timestep too small' in a read after retention: a Newton iterate turned NaN and
# ngspice carried it into every retry at a smaller step (doc/failures.rst).
# Both readwrite benches stopped the same way at trtol=2 at tt with the drawn decoder and mux, at
# 646 ns in the precharge after their last read (the ascending one also with a 1 ns maximum step),
# and run at trtol=1.5 (doc/failures.rst).
# The timing bench runs at the converged reference setting with a 50 ps maximum step. With the
# extracted column it stopped the same way at trtol=0.5, at ss and 0 C (doc/failures.rst).
set options(source) ".option klu trtol=2"
set options(source_tight) ".option klu trtol=1.5"
set options(kit) ".option klu method=gear reltol=1e-4 trtol=1"
set timing_step 50p
set drive(CLK) 1k   ;# sg13g2_buf_4, from the slope of its Liberty delay table
set drive(pin) 2k   ;# sg13g2_buf_2

proc input_driver {pin source drivers} {
    global drive
    if {$drivers eq "kit"} {
        return "XB$pin $pin $source vbench 0 sg13g2_buf_[expr {$pin eq "CLK" ? 4 : 2}]"
    }
    return "R$pin $source $pin $drive([expr {$pin eq "CLK" ? "CLK" : "pin"}])"
}

proc harness {title plan drivers {dut cambra}} {
    global bits options drive
    set out {}
    lappend out $title
    lappend out "* Generated by scripts/gen_benches.tcl; edit the script, not this file."
    lappend out ""
    lappend out $options($drivers)
    lappend out ".include ../cells/cambra_column.sp"
    lappend out ".include ../cells/cambra_array.sp"
    lappend out ".include ../cells/cambra.sp"
    if {$dut ne "cambra"} { lappend out ".include ../cells/$dut.sp" }
    lappend out ""
    lappend out "* SUPPLIES"
    lappend out "VSUP vsup 0 {vdd}"
    lappend out "RSUP vsup vdd 2"
    lappend out "CSUP vdd 0 20p"
    lappend out [pwl VASUP vasup [dict get $plan vdda]]
    lappend out "RASUP vasup vdda 2"
    lappend out "CASUP vdda 0 20p"
    lappend out "VBENCH vbench_src 0 {vdd}"
    lappend out "RBENCH vbench_src vbench 2"
    lappend out "CBENCH vbench 0 20p"
    lappend out ""
    lappend out "* INPUT DRIVERS"
    set inputs [dict get $plan inputs]
    lappend out [pwl VCLK clk_in [dict get $plan clock]]
    lappend out [input_driver CLK clk_in $drivers]
    foreach name [concat WE [range A 5] [range D $bits]] {
        set source [string tolower $name]_in
        lappend out [pwl V$name $source [digital_corners [dict get $inputs $name]]]
        lappend out [input_driver $name $source $drivers]
    }
    lappend out ""
    lappend out "* MACRO"
    lappend out [wrap [concat XDUT CLK [range A 5] WE [range D $bits] [range Q $bits] vdd vdda 0 $dut]]
    lappend out ""
    lappend out "* OUTPUT LOADS"
    if {$drivers eq "kit"} {
        lappend out "XTIELO tie_lo vbench 0 sg13g2_tielo"
        lappend out "XTIEHI tie_hi vbench 0 sg13g2_tiehi"
        for {set b 0} {$b < $bits} {incr b} {
            lappend out "XLOAD$b load_q$b tie_lo Q$b tie_hi vbench 0 sg13g2_dfrbpq_1"
            lappend out "CLOAD$b Q$b 0 10f"
        }
        lappend out ""
        lappend out "* GATE DELAY REFERENCE"
        lappend out "* Kit inverters at a fanout of four, from the clock source, for two gate delays at the corner."
        lappend out "XBREF ref0 clk_in vbench 0 sg13g2_buf_4"
        for {set k 1} {$k <= 4} {incr k} {
            lappend out "XREF$k ref$k ref[expr {$k - 1}] vbench 0 sg13g2_inv_1"
            if {$k < 4} {
                foreach fan {A B C} { lappend out "XFAN$k$fan fan$k$fan ref$k vbench 0 sg13g2_inv_1" }
            }
        }
    } else {
        # an inverter input (2.9 fF) is heavier than the flop's D pin (1.4 fF)
        for {set b 0} {$b < $bits} {incr b} {
            lappend out "XLOAD$b load_q$b Q$b vbench 0 sg13g2_inv_1"
            lappend out "CLOAD$b Q$b 0 10f"
        }
    }
    lappend out ""
    join $out "\n"
}

proc tran_line {plan {step 2n}} {
    format ".tran 0.5n %.1fn 0 %s" [dict get $plan stop] $step
}

# A transient that stops early (a time step too small) voids the run rather than reading short
# vectors as data.
proc finished_check {stop} {
    set out {}
    lappend out "let stop_time = time\[length(time) - 1\]"
    lappend out [format "if stop_time lt %.6gn" [expr {$stop*0.9999}]]
    lappend out "  echo \"ERROR: the transient stopped at \$&stop_time s, before its end at ${stop}n\""
    lappend out "end"
    join $out "\n"
}

# Bit check over every read: samples each Q at the end of its cycle and counts mismatches. With
# table set, it also prints one line for each read: address, written word and read word.
proc bit_check {plan {table 0} {checked ""}} {
    global bits
    if {$checked eq ""} { set checked [lmap q [range "" $bits] {set q}] }
    set out {}
    set times {}
    set expected {}
    set addresses {}
    foreach read [dict get $plan reads] {
        lassign $read index time word address
        lappend times [format "%.3fn" $time]
        lappend expected $word
        lappend addresses $address
    }
    lappend out "linearize [join [lmap b $checked {format "v(q%s)" $b}]] v(vsup)"
    lappend out "let half = 0.5*v(vsup)\[0\]"
    lappend out [wrap [concat "compose sample_time values" $times]]
    lappend out [wrap [concat "compose expected values" $expected]]
    if {$table} { lappend out [wrap [concat "compose address values" $addresses]] }
    lappend out "let bit_errors = 0"
    lappend out "let bits_read = 0"
    lappend out "let k = 0"
    lappend out "while k lt length(sample_time)"
    lappend out "  let index = floor(sample_time\[k\]/0.5n + 0.5)"
    lappend out "  let word = expected\[k\]"
    if {$table} { lappend out "  let read_word = 0" }
    foreach b $checked {
        set weight [expr {1 << $b}]
        lappend out "  let want = floor(word/$weight) - 2*floor(word/[expr {2 * $weight}])"
        lappend out "  let level = v(q$b)\[index\] - half"
        lappend out "  let got = (level/abs(level) + 1)/2"
        lappend out "  let bit_errors = bit_errors + abs(got - want)"
        lappend out "  let bits_read = bits_read + 1"
        if {$table} { lappend out "  let read_word = read_word + $weight*got" }
    }
    if {$table} {
        lappend out "  let read_address = address\[k\]"
        lappend out {  echo "word $&read_address $&word $&read_word"}
    }
    lappend out "  let k = k + 1"
    lappend out "end"
    lappend out {echo "bits_read = $&bits_read"}
    lappend out {echo "bit_errors = $&bit_errors"}
    join $out "\n"
}

# DR1 order: from the open wordline's fall below 10% of VDD to the first move of PCH_B or of a
# latch output after the falling clock edge, for the first write and the first read.
proc order_check {plan period} {
    global bits
    set out {}
    set cycles [dict get $plan cycles]
    set picked {}
    foreach op {W R} {
        for {set i 0} {$i < [llength $cycles] - 1} {incr i} {
            if {[lindex $cycles $i 1] eq $op && [lindex $cycles [expr {$i + 1}] 1] ne "RET"} {
                lappend picked [list [lindex $cycles $i] [lindex $cycles [expr {$i + 1}]]]
                break
            }
        }
    }
    set n 0
    foreach pair $picked {
        lassign $pair cycle following
        lassign $cycle index kind time word
        set row [expr {$word >> 1}]
        set line [expr {$kind eq "W" ? "wwl$row" : "rwl$row"}]
        set fall [format "%.3fn" [expr {$time + $period / 2}]]
        set next [format "%.3fn" [expr {$time + $period}]]

        # latch outputs that the following access changes
        set moving {}
        set changed [expr {$word ^ [lindex $following 3]}]
        foreach {bit node} {0 sel 1 al1 2 al2 3 al3 4 al4} {
            if {($changed >> $bit) & 1} { lappend moving $node }
        }
        set data [dict get $plan data]
        set changed [expr {[lindex $data $index] ^ [lindex $data [lindex $following 0]]}]
        for {set b 0} {$b < $bits} {incr b} {
            if {($changed >> $b) & 1} { lappend moving dl$b dlb$b }
        }

        lappend out "meas tran wordline_low_$n when v(xdut.$line)=\$&tenth fall=1 from=$fall to=$next"
        lappend out "meas tran precharge_on_$n when v(xdut.pch_b)=\$&half fall=1 from=$fall to=$next"
        lappend out "let first_move_$n = precharge_on_$n"
        foreach node $moving {
            lappend out "meas tran move_${node}_$n when v(xdut.$node)=\$&half cross=1 from=$fall to=$next"
            lappend out "if move_${node}_$n lt first_move_$n"
            lappend out "  let first_move_$n = move_${node}_$n"
            lappend out "end"
        }
        lappend out "let order_$n = (first_move_$n - wordline_low_$n)*1e9"
        incr n
    }
    lappend out "let le_margin_ns = order_0"
    lappend out "if order_1 lt le_margin_ns"
    lappend out "  let le_margin_ns = order_1"
    lappend out "end"
    lappend out {echo "le_margin_ns = $&le_margin_ns"}
    join $out "\n"
}

# Every cell starts in a defined state, as a real cell settles to one at power-up. Left to the
# operating point, the cells of a column sit at their metastable point and later resolve together,
# which stopped the checkerboard with 'Timestep too small'. A cell starts opposite to its first
# written data, so that the first write flips it, and a cell never written stores 1, which slows a
# read of 1 in its column (its read stack's mid node hangs on the RBL).
proc initial_state {accesses {columns ""}} {
    global bits
    if {$columns eq ""} { set columns [lmap c [range "" [expr {2 * $bits}]] {set c}] }
    array set first {}
    foreach access $accesses {
        if {[lindex $access 0] ne "W"} continue
        set word [expr {[lindex $access 1]}]
        set data [expr {[lindex $access 2]}]
        for {set b 0} {$b < $bits} {incr b} {
            set cell [expr {2 * $b + ($word & 1)}],[expr {$word >> 1}]
            if {![info exists first($cell)]} { set first($cell) [expr {($data >> $b) & 1}] }
        }
    }
    set nodes {}
    foreach c $columns {
        for {set r 0} {$r < 16} {incr r} {
            set one [expr {[info exists first($c,$r)] ? 1 - $first($c,$r) : 1}]
            set q [expr {$one ? "{vdd}" : "0"}]
            set qb [expr {$one ? "0" : "{vdd}"}]
            lappend nodes "v(xdut.xarr.xcol$c.q$r)=$q" "v(xdut.xarr.xcol$c.qb$r)=$qb"
        }
    }
    wrap [concat .ic $nodes]
}

proc saves {extra} {
    global bits
    wrap [concat save [lmap b [range q $bits] {format "v(%s)" $b}] v(vsup) v(clk) $extra]
}

proc write_deck {name text} {
    set file [open [file join $::root benches $name.sp] w]
    puts $file $text
    close $file
}

# FUNCTIONAL BENCHES
foreach {name title period drivers} {
    readwrite "Cambra readwrite bench: all 32 words written with distinct data and read back, ascending" 10.0 source_tight
    readwrite_descending "Cambra readwrite bench: all 32 words written with inverse data and read back, descending" 10.0 source_tight
    checkerboard "Cambra checkerboard bench: physical checkerboard and inverse through 0.8 V retention" 10.0 source
} {
    set plan [schedule [${name}_list] $period]
    set text [harness $title $plan $drivers]
    append text "\n[initial_state [${name}_list]]\n"
    append text "\n[tran_line $plan]\n\n.control\n"
    append text "[saves {}]\nrun\n"
    append text "shell tclsh \$ROOT/scripts/cpu_seconds.tcl\n"
    append text "[finished_check [dict get $plan stop]]\n"
    append text "[bit_check $plan]\n.endc\n.end"
    write_deck $name $text
}

# BENCHES FROM THE START STATE
foreach {name title period} [list \
    typical_short "Cambra short typical bench: two words of row 0 and two of row 15 written and read back" 10.0 \
    random_sequence "Cambra random sequence bench: writes and reads at 50 MHz from the start state, seed $random_seed" 20.0 \
] {
    set plan [schedule [${name}_list] $period $start_word]
    set text [harness $title $plan source]
    append text "\n.include ../cells/cambra_start.ic\n"
    append text "\n[tran_line $plan]\n\n.control\n"
    append text "[saves {}]\nrun\n"
    append text "shell tclsh \$ROOT/scripts/cpu_seconds.tcl\n"
    append text "[finished_check [dict get $plan stop]]\n"
    append text "[bit_check $plan [expr {$name eq "typical_short"}]]\n.endc\n.end"
    write_deck $name $text
}

# READ ACCESS
# The same reads run on two decks. read_path.sp holds every stage of the far read (control,
# decoder, the two extracted columns of bit 0, the eight muxes, the other columns as the loads that
# benches/read_access.tcl measures at the corner) and times Q0; read_access.sp runs the whole macro
# and times every Q, a design bench outside CI that the read path was checked against.
proc timing_deck {name title dut columns checked} {
    global period timing_step bits start timed
    if {$checked eq ""} { set checked [range "" $bits] }
    set plan [schedule [read_access_list] $period]
    set text [harness $title $plan kit $dut]

    append text "\n[initial_state [read_access_list] $columns]\n"
    set order_nodes {}
    foreach node {pch_b sel al1 al2 al3 al4} { lappend order_nodes "v(xdut.$node)" }
    for {set b 0} {$b < $bits} {incr b} { lappend order_nodes "v(xdut.dl$b)" "v(xdut.dlb$b)" }
    lappend order_nodes v(xdut.wwl15) v(xdut.rwl15) v(ref1) v(ref3)
    lappend order_nodes v(xdut.xarr.xcol0.xcell15_mid)
    append text "\n[tran_line $plan $timing_step]\n\n.control\n[saves $order_nodes]\nrun\n"
    append text "shell tclsh \$ROOT/scripts/cpu_seconds.tcl\n"
    append text "[finished_check [dict get $plan stop]]\n"
    append text "let half = 0.5*v(vsup)\[0\]\nlet tenth = 0.1*v(vsup)\[0\]\n"

    # The read-stack mid node of a cell is a net of the column (xcell15_mid) only in the extracted
    # column, so this measure fails the run when the schematic column is simulated by mistake.
    append text "meas tran stack_mid_min_v min v(xdut.xarr.xcol0.xcell15_mid)\n"
    append text "[order_check $plan $period]\n"
    append text "meas tran reference_1 when v(ref1)=\$&half fall=1 from=[format %.3fn [expr {$start - 0.5}]]\n"
    append text "meas tran reference_3 when v(ref3)=\$&half fall=1 from=[format %.3fn [expr {$start - 0.5}]]\n"
    append text "let two_gates_ns = (reference_3 - reference_1)*1e9\n"
    append text "let le_over_ns = le_margin_ns - two_gates_ns\n"
    append text {echo "two_gates_ns = $&two_gates_ns"}
    append text "\n"
    append text {echo "le_over_ns = $&le_over_ns"}
    append text "\nlet access_ns = 0\n"
    foreach index $timed(read_access) {
        set cycle [lindex [dict get $plan cycles] $index]
        set time [lindex $cycle 2]
        set from [format "%.3fn" [expr {$time - 0.5}]]
        set to [format "%.3fn" [expr {$time + $period}]]
        append text "meas tran clock_$index when v(clk)=\$&half rise=1 from=$from to=$to\n"
        foreach b $checked {
            append text "meas tran q${b}_$index when v(q$b)=\$&half cross=LAST from=$from to=$to\n"
            append text "let delay = (q${b}_$index - clock_$index)*1e9\n"
            append text "if delay gt access_ns\n  let access_ns = delay\nend\n"
        }
    }
    append text {echo "access_ns = $&access_ns"}
    append text "\n[bit_check $plan 0 $checked]\n.endc\n.end"
    write_deck $name $text
}

set period 10.0
timing_deck read_access "Cambra read access bench: far row, both columns, both data values" \
    cambra {} {}
timing_deck read_path "Cambra read path bench: far row of bit 0, both columns, both data values" \
    cambra_path {0 1} {0}

# SUPPLY CURRENT
set period 20.0
set plan [schedule [supply_current_list] $period]
lassign $average(supply_current) first last
set from [format "%.3fn" [lindex [lindex [dict get $plan cycles] $first] 2]]
set to [format "%.3fn" [expr {[lindex [lindex [dict get $plan cycles] [expr {$last - 1}]] 2] + $period}]]
set text [harness "Cambra supply current bench: alternating reads and writes at 50 MHz" $plan source]
append text "\n[initial_state [supply_current_list]]\n"
append text "\n[tran_line $plan]\n\n.control\n[saves {i(vsup) i(vasup)}]\nrun\n"
append text "shell tclsh \$ROOT/scripts/cpu_seconds.tcl\n"
append text "[finished_check [dict get $plan stop]]\n"
append text "meas tran vdd_average avg i(vsup) from=$from to=$to\n"
append text "meas tran vdda_average avg i(vasup) from=$from to=$to\n"
append text "let idd_vdd_ua = -vdd_average*1e6\nlet idd_vdda_ua = -vdda_average*1e6\n"
append text "let idd_ua = idd_vdd_ua + idd_vdda_ua\n"
append text {echo "idd_vdd_ua = $&idd_vdd_ua"}
append text "\n"
append text {echo "idd_vdda_ua = $&idd_vdda_ua"}
append text "\n"
append text {echo "idd_ua = $&idd_ua"}
append text "\n[bit_check $plan]\n.endc\n.end"
write_deck supply_current $text

# RETENTION LEAKAGE
# The array alone, every cell storing 1 (every read driver on), held in retention by kit tie cells
# in the state the macro holds with the clock low: wordlines, write enables and PCH_B low, and
# complementary data on the write stacks (DL low, DLB high). The periphery is a second instance on
# its own supply, brought into retention by one write and one read through its own pins.
set period 10.0
set sequence {
    {W 21 0x55}
    {R 21}
}
set retention_start [expr {$start + [llength $sequence] * $period}]
# The clock edges push stack nodes in the control and decoder past the rails, and at ss, 0 C they
# take tens of microseconds to return, so the currents are averaged over 100 to 200 us, and the two
# halves of that window must agree. The currents lie far below ngspice's default abstol, so the
# tolerances are tightened, with gear integration against ringing in the averages.
set leak_from 100000
set leak_to 200000

set clock [list 0 0]
set inputs(WE) [list 0 0]
for {set a 0} {$a < 5} {incr a} { set inputs(A$a) [list 0 0] }
for {set b 0} {$b < $bits} {incr b} { set inputs(D$b) [list 0 0] }
set time $start
foreach access $sequence {
    lassign $access op word data
    set values [list WE [expr {$op eq "W"}]]
    for {set a 0} {$a < 5} {incr a} { lappend values A$a [expr {($word >> $a) & 1}] }
    for {set b 0} {$b < $bits} {incr b} {
        lappend values D$b [expr {$op eq "W" ? (($data >> $b) & 1) : 0}]
    }
    set change [expr {$time - $period + $launch}]
    foreach {name value} $values {
        if {$time == $start} {
            set inputs($name) [list 0 $value]
        } elseif {$value != [lindex $inputs($name) end]} {
            lappend inputs($name) $change [lindex $inputs($name) end] [expr {$change + $edge}] $value
        }
    }
    lappend clock [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] 1
    lappend clock [expr {$time + $period / 2 - $edge / 2}] 1 [expr {$time + $period / 2 + $edge / 2}] 0
    set time [expr {$time + $period}]
}

# retention: every input low from the launch after the last rising edge
set change [expr {$time - $period + $launch}]
foreach name [array names inputs] {
    if {[lindex $inputs($name) end] != 0} {
        lappend inputs($name) $change 1 [expr {$change + $edge}] 0
    }
}

set out {}
lappend out "Cambra retention leakage bench: array and bitlines at the retention supply"
lappend out "* Generated by scripts/gen_benches.tcl; edit the script, not this file."
lappend out ".option klu method=gear reltol=1e-4 abstol=1e-15"
lappend out ".include ../cells/cambra_column.sp"
lappend out ".include ../cells/cambra_array.sp"
lappend out ""
lappend out "* SUPPLIES"
lappend out "VARRAY vdd_array 0 {vdd}"
lappend out "VARRAYA vdda 0 {vret}"
lappend out "VHOLD vdd_hold 0 {vdd}"
lappend out "VPERI vdd_peri 0 {vdd}"
lappend out ""
lappend out "* RETENTION STATE"
lappend out "XTIEARRAY hold_lo vdd_hold 0 sg13g2_tielo"
lappend out "XTIEDATA hold_hi vdd_hold 0 sg13g2_tiehi"
lappend out [wrap [concat XARR [lrepeat 32 hold_lo] hold_lo hold_lo hold_lo [lrepeat 8 hold_lo] \
    [lrepeat 8 hold_hi] [range so 16] vdd_array vdda 0 cambra_array]]
lappend out ""
lappend out "* PERIPHERY"
lappend out "* Every input comes from a PWL source through 1 kohm with 0.1 ns edges."
foreach name [concat CLK WE [range A 5] [range D $bits]] {
    set corners [expr {$name eq "CLK" ? $clock : $inputs($name)}]
    set node [string tolower $name]
    lappend out [pwl V$name ${node}_src $corners]
    lappend out "R$name ${node}_src $node 1k"
}
lappend out "XTIEPERI peri_lo vdd_hold 0 sg13g2_tielo"
lappend out [wrap [concat XCTRL clk [range a 5] we [range d $bits] rwlr \
    [range do 8] al1 al2 al3 al4 wph rph sel selb wen0 wen1 [range dl 8] [range dlb 8] pch_b \
    [range q 8] vdd_peri 0 cambra_ctrl]]
lappend out [wrap [concat XDEC al1 al2 al3 al4 wph rph [range wwl 16] [range rwl 16] rwlr vdd_peri 0 \
    cambra_decoder]]
for {set b 0} {$b < 8} {incr b} {
    lappend out "XMUX$b peri_lo peri_lo sel selb do$b vdd_peri 0 cambra_colmux"
}
lappend out ""
lappend out "* PATH PROBES"
lappend out "* A lone cell storing 1 with each bitline on its own source, and a lone read port and write"
lappend out "* port on their own supplies, split the array figure by path."
lappend out "VPROBEA probe_vdda 0 {vret}"
lappend out "VPROBEW probe_wbl 0 {vret}"
lappend out "VPROBEWB probe_wblb 0 {vret}"
lappend out "VPROBER probe_rbl 0 {vdd}"
lappend out "XPROBE hold_lo hold_lo probe_wbl probe_wblb probe_rbl probe_q probe_qb probe_vdda 0 cambra_bitcell"
lappend out ".ic v(probe_q)={vret} v(probe_qb)=0"
lappend out "VPROBERD probe_vddr 0 {vdd}"
lappend out "XPROBERD probe_rport hold_lo probe_so probe_vddr 0 cambra_rdport"
lappend out "VPROBEWR probe_vddw 0 {vret}"
lappend out "XPROBEWR probe_wport probe_wportb hold_lo hold_lo hold_lo hold_hi probe_vddw 0 cambra_wrport"
lappend out ""
lappend out "* STORED ONES"
for {set c 0} {$c < 16} {incr c} {
    set nodes {}
    for {set r 0} {$r < 16} {incr r} {
        lappend nodes "v(xarr.xcol$c.q$r)={vret}" "v(xarr.xcol$c.qb$r)=0"
    }
    lappend out [wrap [concat .ic $nodes]]
}
lappend out ""
lappend out [format ".tran 10n %dn 0 1000n" $leak_to]
lappend out ""
set checked [concat [range q 8] al1 al2 al3 al4 wph rph sel selb wen0 wen1 [range dl 8] [range dlb 8] \
    pch_b rwlr]
lappend out ".control"
lappend out "* A failed operating point stops the run instead of falling back to a transient one."
lappend out "optran 1 1 1 0 0 0"
lappend out [wrap [concat save i(varray) i(varraya) i(vperi) v(xarr.xcol0.q0) v(xarr.xcol15.q15) \
    i(vprobea) i(vprobew) i(vprobewb) i(vprober) i(vproberd) i(vprobewr) v(clk) \
    [lmap node $checked {format "v(%s)" $node}]]]
lappend out "let rows = 0"
lappend out "run"
lappend out "let rows = length(time)"
lappend out "shell tclsh \$ROOT/scripts/cpu_seconds.tcl"
lappend out "if rows lt 2"
lappend out "  echo \"ERROR: no operating point, so the transient did not run\""
lappend out "  quit 1"
lappend out "end"
lappend out [finished_check $leak_to]
lappend out ""
lappend out "* PERIPHERY STATE"
lappend out "* Every latch and control output must sit at a rail once the clock has stopped."
lappend out "let supply = vecmax(v(clk))"
lappend out "let undefined = 0"
lappend out [wrap [concat foreach node $checked]]
lappend out "  meas tran level find v(\$node) at=${leak_to}n"
lappend out "  if (level gt 0.1*supply) and (level lt 0.9*supply)"
lappend out "    echo \"ERROR: \$node is at \$&level V in retention\""
lappend out "    let undefined = undefined + 1"
lappend out "  end"
lappend out "end"
lappend out "if undefined gt 0"
lappend out "  echo \"ERROR: \$&undefined periphery outputs between the rails in retention\""
lappend out "end"
lappend out ""
set middle [expr {($leak_from + $leak_to) / 2}]
lappend out "* SETTLING"
lappend out "let unsettled = 0"
foreach source {varray varraya vperi} {
    lappend out [format "meas tran %s_early avg i(%s) from=%dn to=%dn" $source $source $leak_from $middle]
    lappend out [format "meas tran %s_late avg i(%s) from=%dn to=%dn" $source $source $middle $leak_to]
    lappend out "if abs(${source}_early - ${source}_late) gt 0.01*abs(${source}_late) + 1e-15"
    lappend out "  echo \"ERROR: the current of $source has not settled (\$&${source}_early and \$&${source}_late A)\""
    lappend out "  let unsettled = unsettled + 1"
    lappend out "end"
}
lappend out "if unsettled gt 0"
lappend out "  quit 1"
lappend out "end"
lappend out ""
set window [format "from=%dn to=%dn" $leak_from $leak_to]
lappend out "* AVERAGES"
lappend out "meas tran vdd_array_average avg i(varray) $window"
lappend out "meas tran vdda_average avg i(varraya) $window"
lappend out "meas tran periphery_average avg i(vperi) $window"
lappend out "meas tran stored_first find v(xarr.xcol0.q0) at=${leak_to}n"
lappend out "meas tran stored_last find v(xarr.xcol15.q15) at=${leak_to}n"
lappend out "let vdd_na = -vdd_array_average*1e9"
lappend out "let vdda_na = -vdda_average*1e9"
lappend out "let array_na = vdd_na + vdda_na"
lappend out "let periphery_na = -periphery_average*1e9"
lappend out "let stored_ones = (stored_first + stored_last)/2"
lappend out "meas tran probe_core avg i(vprobea) $window"
lappend out "meas tran probe_wbl avg i(vprobew) $window"
lappend out "meas tran probe_wblb avg i(vprobewb) $window"
lappend out "meas tran probe_rbl avg i(vprober) $window"
lappend out "meas tran probe_rdport avg i(vproberd) $window"
lappend out "meas tran probe_wrport avg i(vprobewr) $window"
lappend out "let core_na = -256*probe_core*1e9"
lappend out "let wbl_na = -256*(probe_wbl + probe_wblb)*1e9"
lappend out "let rbl_na = -256*probe_rbl*1e9"
lappend out "let rdport_na = -16*probe_rdport*1e9"
lappend out "let wrport_na = -16*probe_wrport*1e9"
foreach name {core_na wbl_na rbl_na rdport_na wrport_na vdd_na vdda_na array_na periphery_na} {
    lappend out "echo \"$name = \$&$name\""
}
lappend out {echo "stored_one_v = $&stored_ones"}
lappend out ".endc"
lappend out ".end"
write_deck leakage [join $out "\n"]
