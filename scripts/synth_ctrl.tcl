# Run as: yosys -c scripts/synth_ctrl.tcl (from the project root, TMPDIR set)
yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [file join $root build ctrl]
file mkdir $out

# READ
read_liberty -lib $liberty
read_slang --top cambra_ctrl [file join $root rtl cambra_ctrl.sv]

# MAP
synth -top cambra_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# WRITE
tee -o [file join $out cambra_ctrl.stat] stat -liberty $liberty
write_verilog -noattr [file join $out cambra_ctrl.v]
write_verilog -noattr -blackboxes [file join $out cambra_ctrl.ports.v]
write_spice -neg VSS -pos VDD [file join $out cambra_ctrl.gates.sp]
