// CML buffer, a differential pair whose outputs follow its inputs.
`timescale 1ps/1ps

module osv_buf_1 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N,
    inout  wire VCC,
    inout  wire VEE,
    inout  wire VBIAS
);

    assign Y = A;
    assign Y_N = A_N;

endmodule
