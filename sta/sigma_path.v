module index_sigma_sigma_path (input wire a, output wire y);
    wire n1;

    sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(n1));
    index_sigma_nand3_1_tied u2 (.A(n1), .Y(y));
endmodule
