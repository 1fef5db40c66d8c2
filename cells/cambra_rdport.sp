.subckt cambra_rdport RBL PCH_B SO VDD VSS
* PRECHARGE
XPCH RBL PCH_B VDD VDD sg13_lv_pmos w=0.40u l=0.13u   ; restores a discharged 14 fF RBL early in the precharge phase

* HALF KEEPER
XKEEP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.00u   ; a sixth of one read stack at sf, hundreds of times the leakage of 15 stacks at ff

* SENSE
XSP SO RBL VDD VDD sg13_lv_pmos w=0.30u l=0.13u     ; small off leakage when RBL rests at VDD in retention
XSN SO RBL VSS VSS sg13_lv_nmos w=0.60u l=0.13u     ; twice the PMOS, which keeps the trip at or below 0.5 VDD even at sf
.ends
