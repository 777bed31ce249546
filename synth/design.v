// Small design of the timed path study. ABC maps the logic onto the written library, and the
// cells that ABC does not choose (the fa_2 ripple carry chain and buf_2) are placed by name.
module index_sigma_paths (
    input  wire       a, b, c, d, e, f, g, h, k, m, p,
    input  wire [3:0] x, y,
    input  wire       cin,
    output wire       chain_out, inv_out, nand2_out, buf_out,
    output wire [3:0] sum,
    output wire       cout
);
    // nand3, a221oi, mux select and xnor in one chain
    wire n1 = ~(a & b & c);
    wire n2 = ~((n1 & d) | (e & f) | g);
    wire n3 = n2 ? h : k;
    wire n4 = ~(n3 ^ m);
    assign chain_out = ~n4;

    assign inv_out = ~p;
    assign nand2_out = ~(a & m);

    sky130_fd_sc_hd__buf_2 driver (.A(h), .X(buf_out));

    // ripple carry chain
    wire [4:0] carry;
    assign carry[0] = cin;
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : ripple
            sky130_fd_sc_hd__fa_2 adder (.A(x[i]), .B(y[i]), .CIN(carry[i]), .SUM(sum[i]),
                                         .COUT(carry[i + 1]));
        end
    endgenerate
    assign cout = carry[4];
endmodule
