// Filler 2 sites wide that carries the three rails.
`timescale 1ps/1ps

module osv_fill_2 (
    inout wire VCC,
    inout wire VEE,
    input wire VBIAS
);
endmodule
