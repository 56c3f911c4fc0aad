`timescale 1ns/1ps
// SAR calibration of the delay line against a target ring count: the rule of galop/sar.py, in counts.
// For cap = 3..0 (most capacitance, slowest, first; galop/sar.py since the lead's line re-size): measure
// starve 63 (the segment's fastest); keep it as best if nearer the target; stop if within tol; if even
// starve 63 counts less than the target (too slow), go to the next smaller cap. Otherwise a 6-step SAR on
// the starve code (set bit 5..0, keep it if count <= target: the
// higher the starve code the faster the ring); consider the result and the next code up (measured again),
// keep the nearer; stop if the best is within tol, else next cap. At the end the best code seen goes to the
// delay-code register (wr_code/wr_en) whether or not it is within tol (within says which).
// One difference from the Python model: when no bit is kept, starve 0 is measured (one measurement more
// than galop/sar.py's visited list, which reads f(code 0) from the table without counting it).
module sar_cal #(
    parameter CW = 13
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          start,
    input  wire [CW-1:0] target,
    input  wire [7:0]    tol,
    output wire [7:0]    code_o,     // code applied to the line while busy
    output reg           busy,
    output reg           done,       // sticky until the next start
    output reg           within,
    output reg  [CW-1:0] best_cnt,
    output reg  [7:0]    nmeas,      // number of measurements (galop/sar.py: len(visited))
    output reg  [7:0]    wr_code,
    output reg           wr_en,
    // ring counter handshake
    output reg           m_start,
    input  wire          m_done,
    input  wire [CW-1:0] m_count
);
    localparam S_IDLE = 4'd0, S_SETTLE = 4'd1, S_WAIT = 4'd2, S_BASE = 4'd3, S_BIT = 4'd4,
               S_UP = 4'd5, S_CHECK = 4'd6, S_END = 4'd7, S_ZERO = 4'd8;

    reg [3:0]    st, ret;
    reg [1:0]    cap;
    reg [5:0]    code;        // accepted starve bits
    reg [2:0]    bitn;
    reg [7:0]    applied;
    reg [CW-1:0] acc_cnt;     // count of the accepted code
    reg [7:0]    best_code;
    reg [CW-1:0] best_err;
    reg          best_ok;
    reg [2:0]    settle;

    assign code_o = applied;

    wire [CW-1:0] err      = (m_count >= target) ? m_count - target : target - m_count;
    wire [CW-1:0] acc_err  = (acc_cnt >= target) ? acc_cnt - target : target - acc_cnt;
    wire          near     = !best_ok || (err < best_err);
    wire          acc_near = !best_ok || (acc_err < best_err);
    // keep a trial bit when the ring is not faster than the target (count <= target)
`ifdef GALOP_FAULT_SAR_ORDER
    wire          keep     = m_count >= target;      // planted fault: wrong ordering
`else
    wire          keep     = m_count <= target;
`endif

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= S_IDLE; ret <= S_IDLE; cap <= 2'd0; code <= 6'd0; bitn <= 3'd0; applied <= 8'd0;
            acc_cnt <= {CW{1'b0}}; best_code <= 8'd0; best_err <= {CW{1'b0}}; best_ok <= 1'b0;
            busy <= 1'b0; done <= 1'b0; within <= 1'b0; best_cnt <= {CW{1'b0}}; nmeas <= 8'd0;
            wr_code <= 8'd0; wr_en <= 1'b0; m_start <= 1'b0; settle <= 3'd0;
        end else begin
            m_start <= 1'b0;
            wr_en   <= 1'b0;
            case (st)
                S_IDLE: if (start) begin
                    busy <= 1'b1; done <= 1'b0; within <= 1'b0; best_ok <= 1'b0; nmeas <= 8'd0;
                    cap <= 2'd3; applied <= {2'd3, 6'd63}; ret <= S_BASE; settle <= 3'd0; st <= S_SETTLE;
                end
                // let the line settle on the new code, then gate the counter
                S_SETTLE: begin
                    settle <= settle + 1'b1;
                    if (&settle) begin m_start <= 1'b1; nmeas <= nmeas + 1'b1; st <= S_WAIT; end
                end
                S_WAIT: if (m_done) st <= ret;
                // starve 63 (the segment's fastest) measured
                S_BASE: begin
                    code <= 6'd0;
                    if (near) begin best_ok <= 1'b1; best_err <= err; best_code <= applied; best_cnt <= m_count; end
                    if (err <= tol) st <= S_END;
                    else if (m_count < target) st <= S_CHECK;       // too slow even at starve 63
                    else begin
                        bitn <= 3'd5; applied <= {cap, 6'b100000}; ret <= S_BIT; st <= S_SETTLE;
                    end
                end
                S_BIT: begin
                    if (keep) begin code <= applied[5:0]; acc_cnt <= m_count; end
                    if (bitn == 3'd0) begin
                        // consider the accepted code (count already known), then measure code + 1
                        st <= S_UP;
                        ret <= S_UP;
                        if (!keep && code == 6'd0) begin
                            // no bit kept: starve 0 has not been measured yet (galop/sar.py reads it free)
                            applied <= {cap, 6'd0}; ret <= S_ZERO; settle <= 3'd0; st <= S_SETTLE;
                        end else if (keep) begin
                            if (near) begin best_ok <= 1'b1; best_err <= err; best_code <= applied; best_cnt <= m_count; end
                            applied <= {cap, applied[5:0]};
                        end else begin
                            if (acc_near) begin best_ok <= 1'b1; best_err <= acc_err; best_code <= {cap, code}; best_cnt <= acc_cnt; end
                            applied <= {cap, code};
                        end
                        // next code up (if any) is measured; otherwise straight to the check
                        if (!keep && code == 6'd0) ;
                        else if ((keep ? applied[5:0] : code) == 6'd63) st <= S_CHECK;
                        else begin
                            applied <= {cap, (keep ? applied[5:0] : code) + 6'd1};
                            settle <= 3'd0; st <= S_SETTLE;
                        end
                    end else begin
                        bitn <= bitn - 1'b1;
                        applied <= {cap, (keep ? applied[5:0] : code) | (6'd1 << (bitn - 1'b1))};
                        settle <= 3'd0; st <= S_SETTLE;
                    end
                end
                S_ZERO: begin
                    if (near) begin best_ok <= 1'b1; best_err <= err; best_code <= applied; best_cnt <= m_count; end
                    applied <= {cap, 6'd1}; ret <= S_UP; settle <= 3'd0; st <= S_SETTLE;
                end
                S_UP: begin
                    if (near) begin best_ok <= 1'b1; best_err <= err; best_code <= applied; best_cnt <= m_count; end
                    st <= S_CHECK;
                end
                // stop when the best so far is within tol; else the next smaller cap, or give up after cap 0
                S_CHECK: begin
                    if (best_err <= tol) st <= S_END;
                    else if (cap == 2'd0) st <= S_END;
                    else begin
                        cap <= cap - 1'b1; applied <= {cap - 1'b1, 6'd63}; ret <= S_BASE;
                        settle <= 3'd0; st <= S_SETTLE;
                    end
                end
                S_END: begin
                    wr_code <= best_code; wr_en <= 1'b1; within <= (best_err <= tol);
                    busy <= 1'b0; done <= 1'b1; st <= S_IDLE;
                end
                default: st <= S_IDLE;
            endcase
        end
endmodule
