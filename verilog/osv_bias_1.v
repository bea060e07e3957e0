// Bias reference that drives the VBIAS rail of its row segment.
`timescale 1ps/1ps

module osv_bias_1 (
    inout wire VCC,
    inout wire VEE,
    output wire VBIAS
);

    assign VBIAS = 1'b1;

endmodule
