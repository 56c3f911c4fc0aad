`timescale 1ns/1ps
// Ring-cycle counter with a fixed gate time, and the ring divider for the pad.
// ring_in (the line in ring mode, 80-250 MHz) clocks a 6b divider and the counter, which is enabled once
// every 4 ring cycles (counts ring/4 without a derived clock); div[5] (ring/64) goes to the pad. The gate is
// 2^GATE_LOG2 reference-clock cycles, synchronised into the ring domain (on the same enable); the count
// clears on the gate's rising edge there and holds after it falls. After the gate the reference side waits WAIT cycles (the bus is static by then) and samples the count through
// two flops. count = f_ring/4 * 2^GATE_LOG2 / f_ref (+/-1), saturating at all ones.
module ring_counter #(
    parameter GATE_LOG2 = 10,
    parameter CW        = 13
) (
    input  wire          clk,       // reference clock (20 MHz nominal)
    input  wire          rst_n,
    input  wire          ring_in,
    input  wire          start,     // one-cycle pulse: measure
    output reg           done,      // one-cycle pulse: count valid
    output reg  [CW-1:0] count,
    output wire          ring_div_pad
);
    // ---- ring domain: divider, and the gated counter enabled once per 4 ring cycles (no derived clock)
    reg [5:0] div;
    wire en4 = &div[1:0];
    assign ring_div_pad = div[5];
    reg          gate;                      // reference domain
    reg          g_s1, g_s2, g_q;
    reg [CW-1:0] cnt;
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

    // ---- reference domain: gate timer and read-back
    localparam WAIT = 16;
    reg [CW-1:0] c_s1, c_s2;
    reg [GATE_LOG2:0] t;
    reg [1:0] st;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gate <= 1'b0; t <= 0; st <= 2'd0; done <= 1'b0; count <= {CW{1'b0}};
            c_s1 <= {CW{1'b0}}; c_s2 <= {CW{1'b0}};
        end else begin
            c_s1 <= cnt; c_s2 <= c_s1;
            done <= 1'b0;
            case (st)
                2'd0: if (start) begin gate <= 1'b1; t <= 0; st <= 2'd1; end
                2'd1: begin
                    t <= t + 1'b1;
                    if (t == (1 << GATE_LOG2) - 1) begin gate <= 1'b0; t <= 0; st <= 2'd2; end
                end
                2'd2: begin
                    t <= t + 1'b1;
                    if (t == WAIT - 1) begin count <= c_s2; done <= 1'b1; st <= 2'd0; end
                end
                default: st <= 2'd0;
            endcase
        end
endmodule
