`timescale 1ns/1ps
// SPI-style serial register bank (mode 0, MSB first), oversampled in the reference-clock domain
// (sck, csn, mosi through two flops each: f_sck <= f_clk / 8).
// Frame (csn low): 1b write flag, 7b address, 32b data. ONE 32b shift register serves every register:
// after the 8th rising sck edge it is parallel-loaded with the addressed register (read-back), then
// shifts that out on miso (= its MSB, bit 31 first: the master samples data bit 31 on the 9th rising
// edge; miso changes 2-3 reference cycles after a rising sck edge) while the write data shifts in.
// A write commits on the 40th rising edge: a one-cycle load pulse (a flop) opens the addressed
// register's latches, whose data input is the (then static) shift register. Every register reads back;
// unused bits and addresses read 0, writes to unused addresses are ignored.
// Reset: the shift register is cleared and every latch is open while rst_n is low, so all read 0.
//   0x00 R0      [29:0] mask register 0          0x01 R1    [29:0] mask register 1
//   0x02 DCODE   [7:0]  delay code: [5:0] starve, [7:6] cap (also written by the SAR)
//   0x03 CFG     [2:0] gain, [3] standby, [4] mode_ring, [6:5] tmux, [7] pn_fixed, [8] fixed_sel
//   0x04 CALTGT  [CW-1:0] target count, [23:16] tolerance (counts)
//   0x05 CALCTL  write [0] = 1 starts the calibration (reads 0)
//   0x06 STATUS  (read only, from the SAR)
//   0x07 PNSTATE (read only) [6:0] PRBS7 state (not synchronised: read it while the PRF clock is idle)
module spi_regs #(
    parameter CW = 12
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          sck,
    input  wire          csn,
    input  wire          mosi,
    output wire          miso,
    output reg  [29:0]   r0,
    output reg  [29:0]   r1,
    output reg  [7:0]    dcode,
    output reg  [8:0]    cfg,
    output reg  [CW-1:0] cal_target,
    output reg  [7:0]    cal_tol,
    output reg           cal_start,
    input  wire [31:0]   status,
    input  wire [6:0]    pn_state,
    input  wire          sar_wr,     // one-cycle pulse: load sar_code into DCODE
    input  wire          sar_sel,    // DCODE data from the SAR: high from sar_wr's rise to one cycle after its fall
    input  wire [7:0]    sar_code
);
    reg [2:0] sck_s;
    reg [1:0] csn_s, mosi_s;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sck_s <= 3'b000; csn_s <= 2'b11; mosi_s <= 2'b00;
        end else begin
            sck_s <= {sck_s[1:0], sck}; csn_s <= {csn_s[0], csn}; mosi_s <= {mosi_s[0], mosi};
        end
    wire sel  = !csn_s[1];
    wire rise = sel && sck_s[1] && !sck_s[2];
    wire din  = mosi_s[1];

    reg [31:0] sr;          // the one shift register (address, read data out, write data in)
    reg [5:0]  nbit;
    reg        wr, hit;     // write frame; address within 0x00-0x07
    reg [2:0]  addr;
    reg [4:0]  ld;          // one-cycle latch-load pulses: R0, R1, DCODE, CFG, CALTGT
    assign miso = sel & sr[31];

    wire [6:0] a7 = {sr[5:0], din};
    function [31:0] rd;
        input [2:0] a;
        case (a)
            3'd0: rd = {2'b0, r0};
            3'd1: rd = {2'b0, r1};
            3'd2: rd = {24'b0, dcode};
            3'd3: rd = {23'b0, cfg};
            3'd4: rd = {8'b0, cal_tol, {(16-CW){1'b0}}, cal_target};
            3'd6: rd = status;
            3'd7: rd = {25'b0, pn_state};
            default: rd = 32'b0;
        endcase
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sr <= 32'd0; nbit <= 6'd0; wr <= 1'b0; hit <= 1'b0; addr <= 3'd0; ld <= 5'd0; cal_start <= 1'b0;
        end else begin
            ld <= 5'd0;
            cal_start <= 1'b0;
            if (!sel) nbit <= 6'd0;
            else if (rise) begin
                if (nbit != 6'd40) nbit <= nbit + 1'b1;
                if (nbit == 6'd7) begin
                    wr <= sr[6]; hit <= (a7[6:3] == 4'd0); addr <= a7[2:0];
                    sr <= (a7[6:3] == 4'd0) ? rd(a7[2:0]) : 32'd0;
                end else
                    sr <= {sr[30:0], din};
                if (nbit == 6'd39 && wr && hit) begin
                    if (addr <= 3'd4) ld <= 5'd1 << addr;
                    if (addr == 3'd5) cal_start <= din;
                end
            end
        end

    // Registers are level-sensitive latches loaded from the static shift register by the ld pulses.
    wire rst = !rst_n;
    always @* if (ld[0] | rst) r0 = sr[29:0];
    always @* if (ld[1] | rst) r1 = sr[29:0];
    // the calibration result wins over a same-cycle write; the data select (sar_sel) stays high one cycle
    // after the load pulse so that the latch's data do not change as it closes (a hold race otherwise)
    always @* if (ld[2] | sar_wr | rst) dcode = sar_sel ? sar_code : sr[7:0];
    always @* if (ld[3] | rst) cfg = sr[8:0];
    always @* if (ld[4] | rst) begin cal_target = sr[CW-1:0]; cal_tol = sr[23:16]; end
endmodule
