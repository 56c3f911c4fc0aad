`timescale 1ns/1ps
// SPI-style serial register bank (mode 0, MSB first), oversampled in the reference-clock domain
// (sck, csn, mosi through two flops each: f_sck <= f_clk / 8).
// Frame (csn low): 1b write flag, 7b address, 32b data. A write commits on the 40th rising sck edge;
// a read shifts the addressed register out on miso from the 8th falling edge (bit 31 first), so the
// master samples data bit 31 on the 9th rising edge. Every register reads back; unused bits read 0.
//   0x00 R0      [29:0] mask register 0          0x01 R1    [29:0] mask register 1
//   0x02 DCODE   [7:0]  delay code: [5:0] starve, [7:6] cap (also written by the SAR)
//   0x03 CFG     [2:0] gain, [3] standby, [4] mode_ring, [6:5] tmux, [7] pn_fixed, [8] fixed_sel
//   0x04 CALTGT  [12:0] target count, [23:16] tolerance (counts)
//   0x05 CALCTL  write [0] = 1 starts the calibration (reads 0)
//   0x06 STATUS  (read only) [0] busy, [1] done, [2] within, [15:8] measurements, [28:16] best count
//   0x07 PNSTATE (read only) [6:0] PRBS7 state (synchronised; stable when the PRF clock is idle)
module spi_regs #(
    parameter CW = 13
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          sck,
    input  wire          csn,
    input  wire          mosi,
    output reg           miso,
    output reg  [29:0]   r0,
    output reg  [29:0]   r1,
    output reg  [7:0]    dcode,
    output reg  [8:0]    cfg,
    output reg  [CW-1:0] cal_target,
    output reg  [7:0]    cal_tol,
    output reg           cal_start,
    input  wire [31:0]   status,
    input  wire [6:0]    pn_state,
    input  wire          sar_wr,
    input  wire [7:0]    sar_code
);
    reg [2:0] sck_s, csn_s;
    reg [1:0] mosi_s;
    reg [6:0] pn_s1, pn_s2;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sck_s <= 3'b000; csn_s <= 3'b111; mosi_s <= 2'b00; pn_s1 <= 7'd0; pn_s2 <= 7'd0;
        end else begin
            sck_s <= {sck_s[1:0], sck}; csn_s <= {csn_s[1:0], csn}; mosi_s <= {mosi_s[0], mosi};
            pn_s1 <= pn_state; pn_s2 <= pn_s1;
        end
    wire sel  = !csn_s[1];
    wire rise = sel && sck_s[1] && !sck_s[2];
    wire fall = sel && !sck_s[1] && sck_s[2];
    wire din  = mosi_s[1];

    reg [30:0] sr;
    reg [5:0]  nbit;
    reg        wr;
    reg [6:0]  addr;
    reg [31:0] rdata;

    function [31:0] rd;
        input [6:0] a;
        case (a)
            7'h00: rd = {2'b0, r0};
            7'h01: rd = {2'b0, r1};
            7'h02: rd = {24'b0, dcode};
            7'h03: rd = {23'b0, cfg};
            7'h04: rd = {8'b0, cal_tol, {(16-CW){1'b0}}, cal_target};
            7'h06: rd = status;
            7'h07: rd = {25'b0, pn_s2};
            default: rd = 32'b0;
        endcase
    endfunction

    wire [31:0] wdata = {sr[30:0], din};
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sr <= 31'd0; nbit <= 6'd0; wr <= 1'b0; addr <= 7'd0; rdata <= 32'd0; miso <= 1'b0;
            r0 <= 30'd0; r1 <= 30'd0; dcode <= 8'd0; cfg <= 9'd0; cal_target <= {CW{1'b0}};
            cal_tol <= 8'd0; cal_start <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            if (!sel) begin
                nbit <= 6'd0;
                miso <= 1'b0;
            end else if (rise) begin
                sr <= {sr[29:0], din};
                if (nbit != 6'd40) nbit <= nbit + 1'b1;
                if (nbit == 6'd7) begin
                    wr <= sr[6]; addr <= {sr[5:0], din}; rdata <= rd({sr[5:0], din});
                end
                if (nbit == 6'd39 && wr) begin
                    case (addr)
                        7'h00: r0 <= wdata[29:0];
                        7'h01: r1 <= wdata[29:0]
`ifdef GALOP_FAULT_REG_BIT
                                     & ~30'h20000    // planted fault: R1 bit 17 does not load
`endif
                                     ;
                        7'h02: dcode <= wdata[7:0];
                        7'h03: cfg <= wdata[8:0];
                        7'h04: begin cal_target <= wdata[CW-1:0]; cal_tol <= wdata[23:16]; end
                        7'h05: cal_start <= wdata[0];
                        default: ;
                    endcase
                end
            end else if (fall && nbit >= 6'd8) begin
                miso <= rdata[31];
                rdata <= {rdata[30:0], 1'b0};
            end
            if (sar_wr) dcode <= sar_code;     // the calibration result wins over a same-cycle write
        end
endmodule
