// Reset test of the q generator, counting unknown output bits.
`timescale 1ns / 1ps

module qgen_reset;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] q;
    logic [5:0] sel;
    logic [2:0] pol;
    int unknown = 0;

    arrpipe_qgen #(.WINDOW(8)) dut (.clk(clk), .rst_n(rst_n), .q(q), .sel(sel), .pol(pol));

    always #50 clk = ~clk;

    initial begin
        #20 rst_n = 1'b0;
        #5 unknown += $countbits({q, sel, pol}, 'x, 'z);
        #100 rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk) #10 unknown += $countbits({q, sel, pol}, 'x, 'z);
            @(posedge clk) #10 unknown += $countbits({q, sel, pol}, 'x, 'z);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
