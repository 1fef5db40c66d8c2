.subckt cambra_colmux SO0 SO1 SEL SELB DO VDD VSS
* SEL HIGH PASSES SO1
XN1 SO1 SEL DO VSS sg13_lv_nmos w=0.30u l=0.13u     ; under 0.2 ns from SO into a latch input and 5 fF at ss
XP1 SO1 SELB DO VDD sg13_lv_pmos w=0.30u l=0.13u    ; equal to the NMOS, since the kit PMOS is nearly as strong per um

* SEL LOW PASSES SO0
XN0 SO0 SELB DO VSS sg13_lv_nmos w=0.30u l=0.13u    ; mirror of the SO1 gate
XP0 SO0 SEL DO VDD sg13_lv_pmos w=0.30u l=0.13u     ; mirror of the SO1 gate
.ends
