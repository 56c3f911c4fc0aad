`timescale 1ns/1ps
// Ring-cycle counter with a fixed gate time, and the ring divider for the pad.
// ring_in (the line in ring mode, 80-250 MHz) clocks a 6b divider and the counter, which is enabled once
// every 4 ring cycles (counts ring/4 without a derived clock); div[5] (ring/64) goes to the pad.
// A measurement (start pulse): SETTLE reference cycles for the line to settle on its new code, then a gate
// of 2^GATE_LOG2 reference cycles, synchronised into the ring domain (on the same enable); the count
// clears on the gate's rising edge there and holds after it falls. WAIT reference cycles after the gate
// the count bus is static (the ring side has seen the gate fall within 3 enables) and `done` pulses:
// the bus is then read directly (a quasi-static bus; no synchroniser flops), until the next start.
// count = f_ring/4 * 2^GATE_LOG2 / f_ref (+/-1), saturating at all ones.
module ring_counter #(
    parameter GATE_LOG2 = 10,
    parameter CW        = 12,
    parameter SETTLE    = 8,
    parameter WAIT      = 16
) (
    input  wire          clk,       // reference clock (20 MHz nominal)
    input  wire          rst_n,
    input  wire          ring_in,
    input  wire          start,     // one-cycle pulse: settle, then measure
    output reg           done,      // one-cycle pulse: count valid (static until the next start)
    output wire [CW-1:0] count,
    output wire          ring_div_pad
);
    // ---- ring domain: divider, and the gated counter enabled once per 4 ring cycles (no derived clock)
    reg [5:0] div;
    wire en4 = &div[1:0];
    assign ring_div_pad = div[5];
    reg          gate;                      // reference domain
    reg          g_s1, g_s2, g_q;
    reg [CW-1:0] cnt;
    assign count = cnt;
    always @(posedge ring_in or negedge rst_n)
        if (!rst_n) begin
            div <= 6'd0; g_s1 <= 1'b0; g_s2 <= 1'b0; g_q <= 1'b0; cnt <= {CW{1'b0}};
        end else begin
            div <= div + 6'd1;
            if (en4) begin
                g_s1 <= gate; g_s2 <= g_s1; g_q <= g_s2;
                if (g_s2 && !g_q)                cnt <= {{CW-1{1'b0}}, 1'b1};
                else if (g_s2 && !(&cnt))        cnt <= cnt + 1'b1;
            end
        end

    // ---- reference domain: one timer for settle, gate and wait
    reg [GATE_LOG2-1:0] t;
    reg [1:0] st;
    wire [GATE_LOG2-1:0] t_end = (st == 2'd1) ? SETTLE - 1 : (st == 2'd2) ? {GATE_LOG2{1'b1}} : WAIT - 1;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gate <= 1'b0; t <= 0; st <= 2'd0; done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (st == 2'd0) begin
                t <= 0;
                if (start) st <= 2'd1;
            end else begin
                t <= t + 1'b1;
                if (t == t_end) begin
                    t <= 0;
                    st <= st + 1'b1;               // 1 settle -> 2 gate -> 3 wait -> 0
                    gate <= (st == 2'd1);
                    if (st == 2'd3) done <= 1'b1;
                end
            end
        end
endmodule
