.subckt cambra_bitcell WWL RWL WBL WBLB RBL Q QB VDDA VSS
* STORAGE CORE
XPU_L Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.18u   ; weak pull-up for write margin; this PMOS leaks less at longer L
XPU_R QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.18u
XPD_L Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u     ; 2 x pass gate for half-select SNM; NMOS kept at L = 0.13u, longer leaks more
XPD_R QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPG_L WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u    ; least off-current of the widths swept, and more half-select SNM than 0.15u
XPG_R WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u

* READ STACK
XRD RBL Q MID VSS sg13_lv_nmos w=0.20u l=0.13u      ; gated by Q, so a stored 1 discharges RBL; 25 uA at ss 0 C
XRA MID RWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u    ; foot device sees only MID in retention; 0.20u leaks least
.ends
