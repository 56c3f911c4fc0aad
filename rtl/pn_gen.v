`timescale 1ns/1ps
// PN mask-select generator for DB-BPSK scrambling: PRBS7 (x^7 + x^6 + 1, ITU-T O.150), period 127.
// Clocked by the PRF clock, so the select changes once per pulse and is stable before the next pulse.
// pn_fixed = 1 holds the select at fixed_sel (R0 = 0, R1 = 1). Seed after reset: all ones.
module pn_gen (
    input  wire       prf_clk,
    input  wire       rst_n,
    input  wire       pn_fixed,   // quasi-static config from the register bank
    input  wire       fixed_sel,
    output reg        mask_sel,   // 0 = R0, 1 = R1 for the next pulse
    output wire [6:0] state
);
    reg [6:0] lfsr;
    wire      fb = lfsr[6] ^ lfsr[5];
    assign state = lfsr;
    always @(posedge prf_clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr     <= 7'h7f;
            mask_sel <= 1'b0;
        end else begin
            lfsr     <= {lfsr[5:0], fb};
            mask_sel <= pn_fixed ? fixed_sel : fb;
        end
    end
endmodule
