plain 6T cell in hold, vector field on a 53 x 53 grid
.lib cornerMOSlv.lib mos_tt
.param vdd=0.8

* CELL
XPU_L Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD_L Q QB 0 0 sg13_lv_nmos w=0.30u l=0.13u
XPG_L BL WL Q 0 sg13_lv_nmos w=0.20u l=0.13u
XPU_R QB Q VDD VDD sg13_lv_pmos w=2.00u l=0.13u    ; strong pull-up and weak pull-down, so the lobes differ
XPD_R QB Q 0 0 sg13_lv_nmos w=0.15u l=0.13u
XPG_R BLB WL QB 0 sg13_lv_nmos w=0.20u l=0.13u

* HOLD BIAS
VDD VDD 0 {vdd}
VWL WL 0 0
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VQ Q 0 0
VQB QB 0 0

.dc VQ {-vdd/50} {vdd*51/50} {vdd/50} VQB {-vdd/50} {vdd*51/50} {vdd/50}
.save v(q) v(qb) i(vq) i(vqb)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata snm_6t_field.grid v(q) v(qb) i(vq) i(vqb)
.endc
.end
