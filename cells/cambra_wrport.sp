.subckt cambra_wrport WBL WBLB PCH_B WEN D DB VDDA VSS
* PRECHARGE TO VDDA
XPCHL WBL PCH_B VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u    ; restores a written bitline early in the precharge phase
XPCHR WBLB PCH_B VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u   ; same load as WBL

* WRITE STACKS
* In retention one data device of each port is on, so the enable device alone
* blocks a bitline at VDDA. It is thick oxide for that reason.
XENL WBL WEN NL VSS sg13_hv_nmos w=1.00u l=0.45u    ; picoamperes off; wide enough to flip the cell early in the write phase at ss
XDATL NL DB VSS VSS sg13_lv_nmos w=0.50u l=0.13u    ; thin oxide for drive, never alone across a bitline in retention
XENR WBLB WEN NR VSS sg13_hv_nmos w=1.00u l=0.45u   ; mirror of the WBL stack
XDATR NR D VSS VSS sg13_lv_nmos w=0.50u l=0.13u    ; mirror of the WBL stack
.ends
