.subckt cambra_rdport RBL PCH_B SO VDD VSS
* PRECHARGE
XPCH RBL PCH_B VDD VDD sg13_lv_pmos w=0.40u l=0.13u   ; restores a discharged 14 fF RBL early in the precharge phase

* HALF KEEPER
XKEEP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.00u   ; the weakest thick-foot stack at sf still pulls RBL to 41 mV against it

* SENSE
* The pull-up is a stack of two because it is the one device of the port that is
* off in retention, with the whole of VDD across it.
XSPT SP RBL VDD VDD sg13_lv_pmos w=0.30u l=0.13u    ; stack cuts its off current at ff, 85 C from 1.6 to 0.5 nA
XSPB SO RBL SP VDD sg13_lv_pmos w=0.30u l=0.13u
XSN SO RBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u     ; halved with the stacked pull-up, so the trip stays at 0.50 VDD at sf and ss
.ends
