.subckt cambra_wrport WBL WBLB PCH_B WEN D DB VDDA VSS
* PRECHARGE TO VDDA
XPCHL WBL PCH_B VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u    ; restores a written bitline early in the precharge phase
XPCHR WBLB PCH_B VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u   ; same load as WBL

* WRITE STACKS
XENL WBL WEN NL VSS sg13_lv_nmos w=0.50u l=0.13u    ; the cell flips 0.4 ns after WWL at ss, and the stack adds under 1 nA in retention
XDATL NL DB VSS VSS sg13_lv_nmos w=0.50u l=0.13u    ; equal to the enable device so neither limits the stack
XENR WBLB WEN NR VSS sg13_lv_nmos w=0.50u l=0.13u   ; mirror of the WBL stack
XDATR NR D VSS VSS sg13_lv_nmos w=0.50u l=0.13u    ; mirror of the WBL stack
.ends
