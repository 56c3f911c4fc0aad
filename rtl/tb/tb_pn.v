`timescale 1ns/1fs
// PN bench: the per-pulse mask select over 300 PRF clocks (printed for the Python check against PRBS7),
// the mask output following it, the state read-back, and the fixed-select mode.
module tb_pn;
`include "tb_common.vh"
    integer i;
    reg [31:0] rd;
    initial begin
        do_reset;
        spi_write(7'h00, 32'h0000_1234); spi_write(7'h01, 32'h2abc_0000);
        spi_write(7'h03, 32'h0);
        for (i = 0; i < 300; i = i + 1) begin
            prf_clk = 1; #50 prf_clk = 0; #50;
            $display("PN %0d", mask_sel);
            check("mask follows select", {2'b0, mask}, mask_sel ? 32'h2abc_0000 : 32'h1234);
        end
        #500 spi_read(7'h07, rd);
        $display("PNSTATE %0d", rd);
        spi_write(7'h03, 32'h180);
        for (i = 0; i < 20; i = i + 1) begin
            prf_clk = 1; #50 prf_clk = 0; #50;
            check("fixed R1", {31'b0, mask_sel}, 1);
        end
        spi_write(7'h03, 32'h080);
        for (i = 0; i < 20; i = i + 1) begin
            prf_clk = 1; #50 prf_clk = 0; #50;
            check("fixed R0", {31'b0, mask_sel}, 0);
        end
        $display("RESULT tb_pn errors=%0d", errors);
        $finish;
    end
endmodule
