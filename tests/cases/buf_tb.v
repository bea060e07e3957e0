// Testbench that drives osv_buf_1 with both data values and prints its outputs.
`timescale 1ps/1ps

module buf_tb;

    reg a, a_n;
    wire y, y_n;
    wire vcc = 1'b1;
    wire vee = 1'b0;
    wire vbias;
    integer value;

    osv_bias_1 bias (.VCC(vcc), .VEE(vee), .VBIAS(vbias));
    osv_buf_1 dut (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n), .VCC(vcc), .VEE(vee), .VBIAS(vbias));
    osv_fill_1 fill (.VCC(vcc), .VEE(vee), .VBIAS(vbias));

    initial begin
        for (value = 0; value < 2; value = value + 1) begin
            a = value;
            a_n = !value;
            #100;
            $display("A=%b A_N=%b Y=%b Y_N=%b VBIAS=%b", a, a_n, y, y_n, vbias);
        end
        $display("done");
        $finish;
    end

endmodule
