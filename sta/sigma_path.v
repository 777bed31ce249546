module index_sigma_sigma_path (input wire a, input wire b, input wire c, output wire y,
                               output wire z);
    wire n1, n2;

    sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(n1));
    index_sigma_nand3_1_tied u2 (.A(n1), .Y(y));

    sky130_fd_sc_hd__inv_8 u3 (.A(c), .Y(n2));
    sky130_fd_sc_hd__xnor2_1 u4 (.A(n2), .B(b), .Y(z));
endmodule
