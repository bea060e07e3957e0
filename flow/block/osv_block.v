// Fan-out of one differential input to four differential outputs through two levels of buffers, on one bias rail.
// The fourth output is latched: it passes while CK is high and holds while CK is low. A divider halves CK.
module osv_block (
    input  wire IN,
    input  wire IN_N,
    input  wire CK,
    input  wire CK_N,
    output wire [3:0] OUT,
    output wire [3:0] OUT_N,
    output wire DIV,
    output wire DIV_N,
    inout  wire VCC,
    inout  wire VEE
);

    wire vbias;
    wire first, first_n;
    wire [1:0] second, second_n;

    osv_bias_1 bias (.VCC(VCC), .VEE(VEE), .VBIAS(vbias));

    // INPUT STAGE
    osv_buf_1 input_stage (.A(IN), .A_N(IN_N), .Y(first), .Y_N(first_n), .VCC(VCC), .VEE(VEE), .VBIAS(vbias));

    // SPLIT INTO TWO
    osv_buf_1 split_0 (.A(first), .A_N(first_n), .Y(second[0]), .Y_N(second_n[0]), .VCC(VCC), .VEE(VEE),
                       .VBIAS(vbias));
    osv_buf_1 split_1 (.A(first), .A_N(first_n), .Y(second[1]), .Y_N(second_n[1]), .VCC(VCC), .VEE(VEE),
                       .VBIAS(vbias));

    // OUTPUTS, TWO ON EACH SPLIT, THE LAST LATCHED
    osv_buf_1 output_0 (.A(second[0]), .A_N(second_n[0]), .Y(OUT[0]), .Y_N(OUT_N[0]), .VCC(VCC), .VEE(VEE),
                        .VBIAS(vbias));
    osv_buf_1 output_1 (.A(second[0]), .A_N(second_n[0]), .Y(OUT[1]), .Y_N(OUT_N[1]), .VCC(VCC), .VEE(VEE),
                        .VBIAS(vbias));
    osv_buf_1 output_2 (.A(second[1]), .A_N(second_n[1]), .Y(OUT[2]), .Y_N(OUT_N[2]), .VCC(VCC), .VEE(VEE),
                        .VBIAS(vbias));
    osv_latch_1 output_3 (.D(second[1]), .D_N(second_n[1]), .CK(CK), .CK_N(CK_N), .Q(OUT[3]), .Q_N(OUT_N[3]),
                          .VCC(VCC), .VEE(VEE), .VBIAS(vbias));

    // CK DIVIDED BY TWO
    osv_div2_1 divider (.CK(CK), .CK_N(CK_N), .Q(DIV), .Q_N(DIV_N), .VCC(VCC), .VEE(VEE), .VBIAS(vbias));

endmodule
