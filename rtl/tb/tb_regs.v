`timescale 1ns/1fs
// Register bench: write every register with several patterns, read each back, check the control outputs
// follow (mask = R0/R1 in fixed-select mode, delay code, gain, standby, mode, test mux).
module tb_regs;
`include "tb_common.vh"
    integer p, seed;
    reg [31:0] v0, v1, v2, v3, v4, rd;
    initial begin
        seed = 7;
        do_reset;
        // reset values
        spi_read(7'h00, rd); check("R0 reset", rd, 0);
        spi_read(7'h03, rd); check("CFG reset", rd, 0);
        spi_read(7'h06, rd); check("STATUS idle", rd, 0);
        for (p = 0; p < 6; p = p + 1) begin
            case (p)
                0: begin v0 = 32'hffffffff; v1 = 32'hffffffff; v2 = 32'hff; v3 = 32'h1ff; v4 = 32'hffffffff; end
                1: begin v0 = 32'h0; v1 = 32'h0; v2 = 32'h0; v3 = 32'h0; v4 = 32'h0; end
                2: begin v0 = 32'h2aaaaaaa; v1 = 32'h15555555; v2 = 32'haa; v3 = 32'h155; v4 = 32'h00aa0aaa; end
                default: begin v0 = $random(seed); v1 = $random(seed); v2 = $random(seed); v3 = $random(seed); v4 = $random(seed); end
            endcase
            spi_write(7'h00, v0); spi_write(7'h01, v1); spi_write(7'h02, v2);
            spi_write(7'h03, v3 & ~32'h80); // pn_fixed set below
            spi_write(7'h04, v4);
            spi_write(7'h10, 32'hdeadbeef); // unused address: ignored
            spi_read(7'h00, rd); check("R0", rd, v0 & 32'h3fffffff);
            spi_read(7'h01, rd); check("R1", rd, v1 & 32'h3fffffff);
            spi_read(7'h02, rd); check("DCODE", rd, v2 & 32'hff);
            spi_read(7'h03, rd); check("CFG", rd, v3 & 32'h17f);
            spi_read(7'h04, rd); check("CALTGT", rd, v4 & 32'h00ff0fff);
            spi_read(7'h05, rd); check("CALCTL", rd, 0);
            spi_read(7'h10, rd); check("unused", rd, 0);
            check("starve", {26'b0, starve}, v2 & 32'h3f);
            check("cap", {30'b0, cap}, (v2 >> 6) & 32'h3);
            check("gain", {29'b0, gain}, v3 & 32'h7);
            check("standby", {31'b0, standby}, (v3 >> 3) & 1);
            check("mode_ring", {31'b0, mode_ring}, (v3 >> 4) & 1);
            check("tmux", {30'b0, tmux}, (v3 >> 5) & 3);
            // fixed select R0, then R1: the select changes on the PRF clock
            spi_write(7'h03, (v3 & 32'h7f) | 32'h080);
            prf_clk = 1; #50 prf_clk = 0; #50;
            check("mask=R0", {2'b0, mask}, v0 & 32'h3fffffff);
            check("sel=0", {31'b0, mask_sel}, 0);
            spi_write(7'h03, (v3 & 32'h7f) | 32'h180);
            spi_read(7'h03, rd); check("CFG fixed R1", rd, (v3 & 32'h7f) | 32'h180);
            prf_clk = 1; #50 prf_clk = 0; #50;
            check("mask=R1", {2'b0, mask}, v1 & 32'h3fffffff);
            check("sel=1", {31'b0, mask_sel}, 1);
        end
        $display("RESULT tb_regs errors=%0d", errors);
        $finish;
    end
endmodule
