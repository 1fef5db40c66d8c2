# DEVICE SIZES
# scripts/gen_decoder.tcl and layout/cambra_decoder.tcl both read this table, so that one edit
# changes the schematic and the drawn decoder together.
set l 0.13u
array set size {
    addr_p 0.42u  addr_n 0.30u
    pre_nand_p 0.42u  pre_nand_n 0.60u
    pre_inv_p 0.84u  pre_inv_n 0.42u
    or_nor_p 0.30u  or_nor_n 0.30u
    or_dly_p 0.30u  or_dly_n 0.15u
    or_inv_p 0.84u  or_inv_n 0.42u
    row_nand_p 0.42u  row_nand_n 0.74u
    drv_p 1.50u  drv_n 0.80u
}
