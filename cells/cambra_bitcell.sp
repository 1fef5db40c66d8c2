.subckt cambra_bitcell WWL RWL WBL WBLB RBL Q QB VDDA VSS
* STORAGE CORE
XPU_L Q QB VDDA VDDA sg13_hv_pmos w=0.30u l=0.60u   ; thick oxide for retention leakage; long L weakens it against the pass gate at sf
XPU_R QB Q VDDA VDDA sg13_hv_pmos w=0.30u l=0.60u
XPD_L Q QB VSS VSS sg13_hv_nmos w=0.60u l=0.45u     ; 1.5 x pass gate keeps half-select SNM above 200 mV at ff
XPD_R QB Q VSS VSS sg13_hv_nmos w=0.60u l=0.45u
XPG_L WBL WWL Q VSS sg13_hv_nmos w=0.40u l=0.45u    ; wider than the 0.30u trial for write margin at sf; leaks picoamperes
XPG_R WBLB WWL QB VSS sg13_hv_nmos w=0.40u l=0.45u

* READ STACK
XRD RBL Q MID VSS sg13_lv_nmos w=0.20u l=0.13u      ; thin oxide for read current, its leakage blocked by the foot; wider gave no faster discharge
XRA MID RWL VSS VSS sg13_hv_nmos w=1.60u l=0.45u    ; thick-oxide foot blocks the RBL path in retention; wide for read access at ss, 85 C
.ends
