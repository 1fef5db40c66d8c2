plain 6T cell in hold, transfer curves of both half cells
.lib cornerMOSlv.lib mos_tt
.param vdd=0.8

* HALF CELL DRIVING Q
XPU_L Q IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD_L Q IN 0 0 sg13_lv_nmos w=0.30u l=0.13u
XPG_L BL WL Q 0 sg13_lv_nmos w=0.20u l=0.13u

* HALF CELL DRIVING QB
XPU_R QB IN VDD VDD sg13_lv_pmos w=2.00u l=0.13u    ; strong pull-up and weak pull-down, so the lobes differ
XPD_R QB IN 0 0 sg13_lv_nmos w=0.15u l=0.13u
XPG_R BLB WL QB 0 sg13_lv_nmos w=0.20u l=0.13u

* HOLD BIAS
VDD VDD 0 {vdd}
VWL WL 0 0
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VIN IN 0 0

.dc VIN 0 {vdd} 0.5m
.save v(in) v(q) v(qb)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata snm_6t_vtc.data v(in) v(q) v(qb)
.endc
.end
