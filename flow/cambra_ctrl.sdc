# CLOCK
# 50 MHz, high is the access phase
create_clock -name CLK -period 20 -waveform {0 10} [get_ports CLK]

# On-chip variation, 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Inputs come through kit buffers, as in the control bench
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {A[*] WE D[*] DO[*]}]

# The replica driver is an inverter of 1.50/0.80 um, close to inv_2
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports RWLR]

# Every output drives the D pin of sg13g2_dfrbpq_1 (1.5 fF at most) and 10 fF of wire
set_load 0.0115 [all_outputs]

# INPUTS
# A, WE and D are launched by a flip-flop in the SoC 0.1 ns after the rising edge
set_input_delay -clock CLK 0.1 [get_ports {A[*] WE D[*]}]

# RWLR follows the phases through the decoder and the replica row, 0.3 ns (ff)
# to 0.9 ns (ss) after each CLK edge. The timer opens the input latches when
# CLK falls, before RWLR does, which is pessimistic for the gating hold at the
# phase gates. The order of RWLR and LE is the transistor benches' to prove.
set_input_delay -clock CLK -min 0.3 [get_ports RWLR]
set_input_delay -clock CLK -max 0.9 [get_ports RWLR]
set_input_delay -clock CLK -clock_fall -min 0.3 -add_delay [get_ports RWLR]
set_input_delay -clock CLK -clock_fall -max 0.9 -add_delay [get_ports RWLR]

# DO settles within the read access of the slow corner (about 3 ns after CLK
# rises) and holds until the precharge that follows RWLR, at least 0.5 ns
# after CLK falls
set_input_delay -clock CLK -max 3.0 [get_ports DO[*]]
set_input_delay -clock CLK -clock_fall -min 0.5 -add_delay [get_ports DO[*]]

# OUTPUTS
# Setup and hold of sg13g2_dfrbpq_1 at the slow corner with sharp edges, rounded up
set_output_delay -clock CLK -max 0.2 [all_outputs]
set_output_delay -clock CLK -min -0.05 [all_outputs]
