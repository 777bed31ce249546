* index-sigma derived cell: sky130_fd_sc_hd__nand3_1 with its inputs A, B and C joined
.subckt index_sigma_nand3_1_tied A VGND VNB VPB VPWR Y
xnand A A A VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
.ends index_sigma_nand3_1_tied
